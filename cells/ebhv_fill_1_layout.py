# klayout.db drawing of ebhv_fill_1: the row's rails, ThickGateOx, NWell and pSD over 1 site, no device.

def draw(rules, cell, Drawer):
    d = Drawer(rules, cell.name, gates=0, sites=1)
    d.frame()
    return d
