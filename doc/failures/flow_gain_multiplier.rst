Gain multiplier too slow at the slow corner
===========================================

With the platform's adder map, Yosys builds the product of count difference
and reference frequency in ctrl_gain (12 by 9 bits) from chains of full-adder
cells. The path from count_low through the multiplier into measured took
2.2 ns at the slow corner, and timing repair after the clock tree left
-287 ps against the 2 ns reference period. The adder map is left out
(ADDER_MAP_FILE empty), so Yosys maps the adders itself and abc restructures
them. The same path takes 1.4 ns in the synthesised netlist, for 30% more cell
area (795 µm² against 615 µm²).
