# klayout.db drawing of ebhv_fill_4: the row's rails, ThickGateOx, NWell and pSD over 4 sites, no device.

def draw(rules, cell, Drawer):
    d = Drawer(rules, cell.name, gates=0, sites=4)
    d.frame()
    return d
