# LEF abstract of a drawn cell

# read the layout and take the port order from the schematic
set cell $env(LEF_CELL)
gds read $env(LEF_GDS)
load $cell
readspice $env(LEF_SCHEMATIC)

# write the pins, with all other metal as obstruction
lef write $env(LEF_OUT) -hide
quit -noprompt
