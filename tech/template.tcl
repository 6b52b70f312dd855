# Row template, 3.78 um
namespace eval template {}
set template::value(row_height) 3.78
set template::value(site_width) 0.48
set template::value(rail_width) 0.44
set template::value(nwell_bottom) 1.75
set template::value(nwell_top) 4.17
set template::value(nwell_side) 0.24
set template::value(psd_bottom) 1.76
set template::value(psd_top) 3.60
set template::value(psd_side) 0.07
set template::value(psd_tie_bottom) -0.18
set template::value(psd_tie_top) 0.18
set template::value(tie_sub_bottom) -0.15
set template::value(tie_sub_top) 0.15
set template::value(tie_well_bottom) 3.63
set template::value(tie_well_top) 3.93
set template::value(pdiff_bottom) 2.06
set template::value(pdiff_top) 3.30
set template::value(ndiff_bottom) 0.36
set template::value(ndiff_top) 1.44
set template::value(end_space) 0.105
set template::value(pin_pitch) 0.48
set template::value(pin_offset) 0.0
