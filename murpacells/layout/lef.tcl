# ==========================================================================
# lef.tcl   LEF abstract of a block, written by Magic from its GDS
# ==========================================================================

# magic -dnull -noconsole -rcfile $MAGICRC lef.tcl, with GDS, CELL and LEF set in the environment
gds readonly true
gds read $env(GDS)
load $env(CELL)
select top cell
lef write $env(LEF) -hide
quit -noprompt
