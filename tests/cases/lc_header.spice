* ------------------------------------------------------------------------------
* lc_header.spice: conditions of the LC oscillator case
* ------------------------------------------------------------------------------
.option seed=1 method=trap
.temp 27
