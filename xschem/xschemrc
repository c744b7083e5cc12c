# sky130 kit settings, plus this folder on the symbol path
if {[info exists env(PDK)]} { set pdk $env(PDK) } else { set pdk sky130A }
source $env(PDK_ROOT)/$pdk/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
