* start-up hold of the bias at tt
.include corner_tt.spice
.include bias_hold.spice
