# Rail switch driver, rails 1 to 5

source [file join [file dirname [info script]] switch_driver_cell.tcl]

# one-shot resistor, 180 um in twelve segments
draw_switch_driver switch_driver 15.23 12
quit -noprompt
