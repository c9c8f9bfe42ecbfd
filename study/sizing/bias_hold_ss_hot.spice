* start-up hold of the bias at ss_hot
.include corner_ss_hot.spice
.include bias_hold.spice
