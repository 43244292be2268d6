* Bench model of the 1 uA reference: a pfet mirror from VDDA into IREF, as on a chip, so it has
* the compliance of a real reference. The input branch draws through the ammeter
* vreference_supply, which a bench subtracts to leave the column's own VDDA current; the IREF
* output branch stays in the column's current.
vreference_supply vdda reference_supply 0
ireference reference_gate 0 1u
xreference_in reference_gate reference_gate reference_supply reference_supply sky130_fd_pr__pfet_01v8
+ W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreference_out iref reference_gate vdda vdda sky130_fd_pr__pfet_01v8
+ W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
