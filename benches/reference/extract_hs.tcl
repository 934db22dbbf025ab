# Extract one hs cell from the platform GDS with its wiring capacitance
#
# Magic is run with this script and the environment variables HS_GDS (the
# platform's GDS), HS_CELL (the cell) and HS_OUT (the folder for the netlist).

gds readonly true
gds read $::env(HS_GDS)
load $::env(HS_CELL)
select top cell

extract path $::env(HS_OUT)
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o [file join $::env(HS_OUT) $::env(HS_CELL).spice]
quit -noprompt
