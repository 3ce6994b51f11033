# morrow-quad xschem setup on top of the IHP SG13G2 kit

# The kit rc reads PDK from the environment, which may name another kit.
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}
# The kit rc reads PWD, which is missing when make runs without a login shell.
if {![info exists env(PWD)]} {
  set env(PWD) [pwd]
}
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# leaf cells netlist as library subcircuits
set top_is_subckt 1
set spiceprefix 1
set netlist_dir [file dirname [file dirname [file normalize [info script]]]]/build
