# rcx.tcl: OpenRCX on the routed block, one RC corner per run (OpenRCX keeps the first process
# corner it is given for the whole session). Run by block/Makefile as
#   openroad -no_init -no_splash -exit rcx.tcl   with DULAB_ODB (6_final.odb), DULAB_RC (RC corner
#   name), DULAB_RULES (its OpenRCX rules file) and DULAB_SPEF (output).
read_db $::env(DULAB_ODB)
define_process_corner -ext_model_index 0 $::env(DULAB_RC)
extract_parasitics -ext_model_file $::env(DULAB_RULES)
write_spef $::env(DULAB_SPEF)
puts "dulab_rcx rc $::env(DULAB_RC) rules $::env(DULAB_RULES) spef $::env(DULAB_SPEF)"
