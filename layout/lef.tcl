# abstract of one drawn cell: its labels become pins, all other metal an obstruction
set cell $::env(LEF_CELL)
set folder $::env(LEF_FOLDER)
gds readonly true
gds read $folder/$cell.gds
load $cell
select top cell
port makeall
lef write $folder/$cell.lef -hide
quit -noprompt
