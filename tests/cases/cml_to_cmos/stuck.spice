* cml_to_cmos stand-in whose output never leaves VSS
.subckt cml_to_cmos INP INN DIV32 VDDD VSS
rdrive DIV32 VSS 10
.ends
