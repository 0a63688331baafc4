* Giltune core: the drawn cell (issue 2 draws it). Pair and tail, band bank and varactors on the tank.
.include pair.spice
.include bank.spice
.include varactor.spice
.subckt core TANKP TANKN TAILG VTUNE VBV VMID SW2 SW1 SW0 SWB2 SWB1 SWB0 VDD VSS
XPAIR TANKP TANKN TAILG VSS pair
XBANK TANKP TANKN VMID SW2 SW1 SW0 SWB2 SWB1 SWB0 VSS bank
XVAR TANKP TANKN VTUNE VBV VDD VSS varactor
.ends core
