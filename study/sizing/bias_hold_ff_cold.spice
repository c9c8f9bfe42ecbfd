* start-up hold of the bias at ff_cold
.include corner_ff_cold.spice
.include bias_hold.spice
