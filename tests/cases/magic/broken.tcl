# Broken Magic case: an unknown command stops the script before its end marker
load broken_cell
no_such_magic_command
puts MAGIC_DONE
quit -noprompt
