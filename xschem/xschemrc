# xschem setup for analogsizer: the IHP SG13G2 kit's rc with our library path and netlist options

# kit
# PDK defaults to another kit on this machine, and the kit's rc builds its paths from it.
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: PDK_ROOT is not set"
  exit 1
}
set ::env(PDK) ihp-sg13g2
unset -nocomplain ::env(XSCHEM_USER_LIBRARY_PATH)
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# library path
# The kit's rc adds the user's ~/.xschem library, so it is taken out again. xschem looks a bare file name
# up on this path before the working folder, so the working folder comes first: a netlist run in
# build/xschem then reads the schematics rewritten there, not the committed ones in xschem/.
set project_xschem_dir [file dirname [file normalize [info script]]]
set kept_paths {}
foreach library_dir [split $XSCHEM_LIBRARY_PATH :] {
  if {$library_dir ne {} && ![string match $USER_CONF_DIR* $library_dir]} {
    lappend kept_paths $library_dir
  }
}
set XSCHEM_LIBRARY_PATH [join [list [pwd] {*}$kept_paths $project_xschem_dir] :]
set search_schematic 1
unset kept_paths library_dir

# netlist
# Cells are netlisted as subcircuits with the kit's device lines (XM1A ... sg13_lv_pmos w= l= ng= m=).
set netlist_type spice
set top_is_subckt 1
set lvs_netlist 0
set spiceprefix 1
