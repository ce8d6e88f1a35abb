source $::env(RETALLY_HOME)/template/template.tcl

# end caps too, or a short row gets no tap
tapcell -distance $tap_distance -tapcell_master $tap_cell -endcap_master $tap_cell
