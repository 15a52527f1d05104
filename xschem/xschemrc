source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [info script]]

# leaves are netlisted as subcircuits for the hand-written top level
set top_is_subckt 1
