# Test cells drawn by tests/test_lef.py into GDS in its own tmp folder. Each case gets the rails of
# the rule table, then its pins on Metal1 and Metal1.pin with a label at the centre. Lengths in um.
# activ, gatpoly and cont draw the source and drain diffusion that the CDL puts on an output.

[[case]]
name = "inverter"
cell = "ebhv_inv_1"
width = 1.44
metal = [[0.09, 0.22, 0.25, 1.11], [0.09, 2.92, 0.25, 4.82]]
via1 = [[0.385, 3.005, 0.575, 3.195]]
metal2 = [[0.38, 2.9, 0.58, 3.3]]
activ = [[0.3, 0.6, 1.2, 1.4], [0.3, 3.2, 1.2, 4.2]]
gatpoly = [[0.6, 0.4, 0.75, 4.4]]
cont = [[0.88, 0.9, 1.04, 1.06], [0.88, 3.6, 1.04, 3.76]]
pins = [
  { name = "A", rect = [0.375, 1.68, 0.585, 2.52] },
  { name = "Y", rect = [0.855, 0.51, 1.065, 4.54] },
]

[[case]]
name = "tap"
cell = "ebhv_tap_1"
width = 0.48
metal = [[0.16, 0.22, 0.32, 1.42]]

[[case]]
name = "fill"
cell = "ebhv_fill_1"
width = 0.48

[[case]]
name = "offgrid_width"
cell = "ebhv_inv_1"
width = 1.50
error = "width 1.5 um of ebhv_inv_1 is not a whole number of 0.48 um sites"
pins = [
  { name = "A", rect = [0.375, 1.68, 0.585, 2.52] },
  { name = "Y", rect = [0.855, 0.51, 1.065, 4.54] },
]

[[case]]
name = "short_row"
cell = "ebhv_inv_1"
width = 1.44
height = 4.62
error = "height 4.62 um of ebhv_inv_1 is not the row height"
pins = [
  { name = "A", rect = [0.375, 1.68, 0.585, 2.52] },
  { name = "Y", rect = [0.855, 0.51, 1.065, 4.54] },
]

[[case]]
name = "no_boundary"
cell = "ebhv_inv_1"
width = 1.44
boundary = false
error = "no prBoundary shape"
pins = [
  { name = "A", rect = [0.375, 1.68, 0.585, 2.52] },
  { name = "Y", rect = [0.855, 0.51, 1.065, 4.54] },
]

[[case]]
name = "unlabelled_pin"
cell = "ebhv_inv_1"
width = 1.44
error = "pin A of ebhv_inv_1 has no label"
pins = [
  { name = "A", rect = [0.375, 1.68, 0.585, 2.52], label = false },
  { name = "Y", rect = [0.855, 0.51, 1.065, 4.54] },
]

[[case]]
name = "label_off_pin"
cell = "ebhv_inv_1"
width = 1.44
error = "label A at (0.48, 2.1) lies on no Metal1.pin shape"
pins = [
  { name = "A", rect = [0.375, 1.68, 0.585, 2.52], pin_shape = false },
  { name = "Y", rect = [0.855, 0.51, 1.065, 4.54] },
]

[[case]]
name = "stray_label"
cell = "ebhv_inv_1"
width = 1.44
error = "label Z on Metal1.text names no pin"
labels = [{ text = "Z", at = [0.96, 1.0] }]
pins = [
  { name = "A", rect = [0.375, 1.68, 0.585, 2.52] },
  { name = "Y", rect = [0.855, 0.51, 1.065, 4.54] },
]

[[case]]
name = "shorted_labels"
cell = "ebhv_inv_1"
width = 1.44
error = "one Metal1.pin shape lies under labels A and Y"
labels = [{ text = "A", at = [0.96, 3.0] }]
pins = [
  { name = "A", rect = [0.375, 1.68, 0.585, 2.52] },
  { name = "Y", rect = [0.855, 0.51, 1.065, 4.54] },
]

[[case]]
name = "boundary_off_origin"
cell = "ebhv_inv_1"
width = 1.44
origin = [0.48, 0.0]
error = "prBoundary of ebhv_inv_1 starts at (0.48, 0), not at the origin"
pins = [
  { name = "A", rect = [0.375, 1.68, 0.585, 2.52] },
  { name = "Y", rect = [0.855, 0.51, 1.065, 4.54] },
]

[[case]]
name = "pin_without_metal"
cell = "ebhv_inv_1"
width = 1.44
error = "Metal1.pin shape of Y at (0.855, 0.51) has no Metal1 under it"
pins = [
  { name = "A", rect = [0.375, 1.68, 0.585, 2.52] },
  { name = "Y", rect = [0.855, 0.51, 1.065, 4.54], drawn = false },
]

[[case]]
name = "metal2_past_top"
cell = "ebhv_inv_1"
width = 1.44
metal2 = [[0.38, 4.94, 0.58, 5.045]]
error = "OBS Metal2 of ebhv_inv_1 reaches past the cell box"
pins = [
  { name = "A", rect = [0.375, 1.68, 0.585, 2.52] },
  { name = "Y", rect = [0.855, 0.51, 1.065, 4.54] },
]

[[case]]
name = "pin_past_side"
cell = "ebhv_inv_1"
width = 1.44
error = "Y of ebhv_inv_1 reaches past the cell box"
pins = [
  { name = "A", rect = [0.375, 1.68, 0.585, 2.52] },
  { name = "Y", rect = [1.235, 0.51, 1.445, 4.54] },
]

[[case]]
name = "metal2_at_top"
cell = "ebhv_inv_1"
width = 1.44
metal2 = [[0.38, 4.94, 0.58, 5.04]]
activ = [[0.3, 0.6, 1.42, 1.4], [0.3, 3.2, 1.42, 4.2]]
gatpoly = [[0.6, 0.4, 0.75, 4.4]]
cont = [[1.25, 0.9, 1.41, 1.06], [1.25, 3.6, 1.41, 3.76]]
pins = [
  { name = "A", rect = [0.375, 1.68, 0.585, 2.52] },
  { name = "Y", rect = [1.23, 0.51, 1.44, 4.54] },
]

[[case]]
name = "output_without_diffusion"
cell = "ebhv_inv_1"
width = 1.44
error = "pin Y of ebhv_inv_1 reaches the source or drain of MN0, MP0 in ebhv_inv_1.cdl but no Activ"
pins = [
  { name = "A", rect = [0.375, 1.68, 0.585, 2.52] },
  { name = "Y", rect = [0.855, 0.51, 1.065, 4.54] },
]

[[case]]
name = "input_on_diffusion"
cell = "ebhv_inv_1"
width = 1.44
activ = [[0.3, 0.6, 1.2, 1.4], [0.3, 3.2, 1.2, 4.2], [0.3, 1.8, 0.58, 2.4]]
gatpoly = [[0.6, 0.4, 0.75, 4.4]]
cont = [[0.88, 0.9, 1.04, 1.06], [0.88, 3.6, 1.04, 3.76], [0.4, 2.0, 0.56, 2.16]]
error = "pin A of ebhv_inv_1 reaches Activ through Cont in the layout but no source or drain in ebhv_inv_1.cdl"
pins = [
  { name = "A", rect = [0.375, 1.68, 0.585, 2.52] },
  { name = "Y", rect = [0.855, 0.51, 1.065, 4.54] },
]
