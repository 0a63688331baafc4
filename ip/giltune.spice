* Giltune: 2.4 GHz differential LC VCO hard IP on SKY130, top level. The coil sits outside the IP:
* its ends on TANKP and TANKN and its centre tap on the same VDD (ip/coil.spice is the coil's model).
* IREF sinks 20 uA from an ideal source at VDD. BAND code 0 puts every bank unit off (top band);
* TRIM sets the tail to 0.45 mA x (6 + code); EN low turns off the tail, the buffer and the trim branches.
* VNW (inside the IP): the varactors' n-well, made by the bias block from VDD through an RC low-pass.
.include core.spice
.include bias.spice
.include buffer.spice
.include ctrl.spice
.subckt giltune VDD VSS TANKP TANKN IREF VTUNE BAND2 BAND1 BAND0 TRIM2 TRIM1 TRIM0 EN OUTP OUTN
XCTRL VDD VSS EN BAND2 BAND1 BAND0 TRIM2 TRIM1 TRIM0 EN_ON EN_OFF SW2 SW1 SW0 SWB2 SWB1 SWB0
+ TRIM_ON2 TRIM_ON1 TRIM_ON0 ctrl
XBIAS VDD VSS IREF EN_ON EN_OFF TRIM_ON2 TRIM_ON1 TRIM_ON0 TAILG BUFB VBV VMID VNW bias
XCORE TANKP TANKN TAILG VTUNE VBV VMID SW2 SW1 SW0 SWB2 SWB1 SWB0 VNW VSS core
XBUF VDD VSS TANKP TANKN OUTP OUTN BUFB buffer
.ends giltune
