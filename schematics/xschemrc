# KIT SETUP
# The kit's rc file builds its paths from PDK and PWD, so both are pinned here
# to keep a PDK variable left over from another setup from redirecting it.
set env(PDK) ihp-sg13g2
if {![info exists env(PWD)]} {
  set env(PWD) [pwd]
}
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# PICSEL SYMBOLS
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
