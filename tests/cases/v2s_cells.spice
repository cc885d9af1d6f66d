* ------------------------------------------------------------------------------------------
* v2s_cells.spice  cell ports for the SPICE converter tests
* ------------------------------------------------------------------------------------------

* pins deliberately out of the Verilog order
.subckt nand_swapped VSS B Y VDD A
.ends nand_swapped

.subckt inv Y A VDD VSS
.ends inv

.subckt dff Q Q_N CLK D
+ VDD VSS
.ends dff
