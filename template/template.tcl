# row template of the retally library, in um

set site_name retally_site
set site_width 0.48
set row_height 3.36

set m1_pitch 0.42
set m1_offset 0.0
set m2_pitch 0.48
set m2_offset 0.24
set signal_track_first 1
set signal_track_last 7

set rail_width 0.24
set nwell_bottom 1.68
set nwell_top 3.75
set nwell_overhang 0.24
set psd_band_bottom 1.68
set psd_band_top 3.18
set pmos_active_bottom 1.99
set pmos_active_top 2.88
set nmos_active_bottom 0.48
set nmos_active_top 1.37

# via1 landing on metal1, long side along the wire
set via1_landing_long 0.29
set via1_landing_short 0.21

set tap_cell TAP
set tap_sites 2
set tap_strip_width 0.30
set tap_distance 36
set fill_cell FILL
set power_net VDD
set ground_net VSS
