# slow scales the expected output time constant, which only sets the transient length
set corners {
  tt {process tt vdd 1.20 temp 25 library retally_tt_1p20V_25C slow 1.0}
  ss {process ss vdd 1.08 temp 125 library retally_ss_1p08V_125C slow 2.0}
  ff {process ff vdd 1.32 temp -40 library retally_ff_1p32V_m40C slow 1.0}
  sf {process sf vdd 1.20 temp 25 library retally_sf_1p20V_25C slow 1.5}
  fs {process fs vdd 1.20 temp 25 library retally_fs_1p20V_25C slow 1.5}
}
