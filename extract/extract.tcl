set cell $env(IMPEL_EXTRACT_CELL)
set folder $env(IMPEL_EXTRACT_FOLDER)

# LAYOUT
load $cell
select top cell

# EXTRACTION
extract style ngspice()
extract do capacitance
extract do coupling
extract path $folder
extract all

# NETLIST
# lvs sets cthresh and rthresh to infinite, so cthresh 0 must follow it to keep
# every coupling and ground capacitor. Values below 1 aF are still printed as 0.
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice extresist off
ext2spice merge none
ext2spice scale off
ext2spice -p $folder -o [file join $folder $cell.spice] $cell

quit -noprompt
