* Bench model of the 1 uA reference: a pfet mirror output from VDDA into IREF, so it has the
* compliance of a real reference. Its input branch runs from a supply of its own, so only the
* output branch counts in the column's VDDA current.
vreference_supply reference_supply 0 {vdd}
ireference reference_gate 0 1u
xreference_in reference_gate reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8
+ W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_out iref reference_gate vdda vdda sky130_fd_pr__pfet_01v8
+ W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
