* Giltune core: the drawn cell (issue 2 draws it). Pair and tail, band bank and varactors on the tank.
* VNW: the varactors' n-well, the core's only tie to the supply side (review M4: fed from VDD through the
* bias block's RC low-pass, ip/bias.spice); no other device in the core has a terminal on VDD.
.include pair.spice
.include bank.spice
.include varactor.spice
.subckt core TANKP TANKN TAILG VTUNE VBV VMID SW2 SW1 SW0 SWB2 SWB1 SWB0 VNW VSS
XPAIR TANKP TANKN TAILG VSS pair
XBANK TANKP TANKN VMID SW2 SW1 SW0 SWB2 SWB1 SWB0 VSS bank
XVAR TANKP TANKN VTUNE VBV VNW VSS varactor
.ends core
