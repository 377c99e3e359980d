# JABS xschem setup

# Force the kit, because the kit's rc file reads PDK and this machine defaults to another
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc

# Put the project's symbols first, because xschem's own library has a delay.sym too
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]:$XSCHEM_LIBRARY_PATH

# write a cell netlisted alone as a subcircuit
set top_is_subckt 1
