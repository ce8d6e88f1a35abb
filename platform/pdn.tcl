source $::env(RETALLY_HOME)/template/template.tcl

# supplies
add_global_connection -net $power_net -pin_pattern "^${power_net}\$" -power
add_global_connection -net $ground_net -pin_pattern "^${ground_net}\$" -ground
global_connect
set_voltage_domain -name CORE -power $power_net -ground $ground_net

# rails and straps
define_pdn_grid -name grid -voltage_domains CORE -pins Metal4
add_pdn_stripe -grid grid -layer Metal1 -width $rail_width -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.2 -spacing 1.2 -pitch 14.4 -offset 3.6
add_pdn_connect -grid grid -layers {Metal1 Metal4}
