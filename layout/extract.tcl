# ===========================================================================
# extract.tcl - flat parasitic extraction of a drawn cell
# ===========================================================================
# Run by the Makefile with CELL and OUTDIR set, from the project's root.
# Every finger stays a device here: scripts/merge_fingers.tcl merges them,
# because Magic's own merge puts a node's whole junction area on some merged
# devices and one finger's on others.

set cell   $env(CELL)
set outdir [file normalize $env(OUTDIR)]

addpath [file normalize build/layout]
load $cell
select top cell

# Flat copy, so that every finger's junction is its own
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell

# ---------------------------------------------------------------------------
# Capacitance only
# ---------------------------------------------------------------------------
file mkdir $outdir
extract path $outdir
extract do capacitance
extract no resistance
extract all

cd $outdir
ext2spice lvs
ext2spice subcircuit top on
ext2spice cthresh 0.5
ext2spice merge none
ext2spice -o $cell.flat.spice
quit -noprompt
