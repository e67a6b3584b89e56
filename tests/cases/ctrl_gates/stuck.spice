* written by hand: stork_ctrl with DIVOUT tied to VSS through 10 ohm
.subckt stork_ctrl DIV32 RESET_N DIV0 DIV1 DIVOUT VDDD VSS
rdrive DIVOUT VSS 10
.ends
