Icarus runs the wrong item of a case on a string
================================================

With Icarus 13, a case statement on a string variable with string literal
items ran the first item for another name and then stopped with
"%cmp/u operand width mismatch", so closed_loop_tb ran cold_250 when asked
for cold_400. The testbench picks its case with an if and else chain of
string equality tests instead.
