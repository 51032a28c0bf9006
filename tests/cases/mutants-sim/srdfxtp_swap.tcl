# Damage: the labels D and CLK of srdfxtp_1 swapped (the pin called CLK now
# drives the master's data NANDs, the pin called D the clock gate).  Both
# checks must catch it: netgen LVS against the LVS schematic (the pins sit
# on nets of another structure), and the post-extraction simulation against
# the Verilog model (the flip-flop samples CLK on edges of D: Q differs from
# the model's at the capture samples).
set base sky130_icary_sc_hsr__srdfxtp_1
set damage {
  swaplabels D CLK
}
