* Prescaler input load: the specification's load on OUTP and OUTN (a bench fixture, permanent; R5).
* For each output, the gate of one nfet_01v8 of 2 fingers of W = 2 um, L = 0.15 um, of a differential
* pair whose sources meet at an ideal 300 uA sink and whose drains reach VDDP through 1 kOhm each, plus
* 20 fF of wire per output. VDDP is the prescaler's own supply source, so its power is not the IP's.
.subckt prescaler INP INN VDDP VSS
* W is the total of the two 2 um fingers; a middle drain shared by the fingers, sources outside.
XMP DP INP S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMN DN INN S VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
ISINK S VSS DC 300u
RDP VDDP DP 1k
RDN VDDP DN 1k
* 20 fF of wire on each output
CWP INP VSS 20f
CWN INN VSS 20f
.ends prescaler
