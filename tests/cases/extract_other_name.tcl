set cell $env(IMPEL_EXTRACT_CELL)
set folder $env(IMPEL_EXTRACT_FOLDER)

load $cell
extract path $folder
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p $folder -o [file join $folder other.spice] $cell

quit -noprompt
