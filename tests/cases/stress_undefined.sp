* a cell whose definition is elsewhere
xdut in out vdd 0 track_hold_core
