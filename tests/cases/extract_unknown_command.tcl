load $env(IMPEL_EXTRACT_CELL)
extract path $env(IMPEL_EXTRACT_FOLDER)
extract all
ext2spice_all
quit -noprompt
