// Giltune control: static logic from the static pins EN, BAND[2:0] and TRIM[2:0]. No clock, no state.
// The same function as the transistor netlist ip/ctrl.spice, which the IP simulates:
//   SWB[k] = not BAND[k], SW[k] = BAND[k] (k = 0..2), EN_OFF = not EN, EN_ON = EN,
//   TRIM_ON[k] = TRIM[k] and EN.
// Pins, in the order of ip/ctrl.spice's ports (buses here, single pins there):
//   VDD, VSS are the supplies of the netlist (implicit here); BAND[k] is BANDk, TRIM[k] is TRIMk,
//   SW[k] is SWk, SWB[k] is SWBk, TRIM_ON[k] is TRIM_ONk, for k = 2, 1, 0.
// What each output drives (ip/bank.spice, ip/bias.spice, the architecture's block table):
//   SW[k]      the gates of band bit k's bank switches (132, 264 and 528 um of nfet_01v8 for bits 0, 1,
//              2) through the bank's 0.971 divider, and each unit's pull-down of its bias middle to
//              VSS: high puts bit k's MIM units across the tank (code 7 all on, the lowest band).
//   SWB[k]     the gate of each bit-k unit's nfet that holds the switch nodes at VMID while the bit is
//              off.
//   EN_OFF     the small nfets that ground the TAILG diode's node and BUFB while EN is low, the reset
//              of the bias block's bypass timer, and the gates of the pfet source switches of the base
//              (6 unit) branch into the TAILG diode and of the BUFB branch.
//   EN_ON      the bias block's timer that holds the TAILG filter's bypass on for about 0.1 us after
//              EN rises.
//   TRIM_ON[k] the bias block's local inverter ahead of trim branch k's pfet source switch: the 45 uA
//              x 2^k branch into TAILG (tail 0.45 mA x (6 + code) with EN high, off with EN low).
module ctrl (
    input  logic       EN,
    input  logic [2:0] BAND,
    input  logic [2:0] TRIM,
    output logic       EN_ON,
    output logic       EN_OFF,
    output logic [2:0] SW,
    output logic [2:0] SWB,
    output logic [2:0] TRIM_ON
);
  assign EN_ON   = EN;
  assign EN_OFF  = ~EN;
  assign SW      = BAND;
  assign SWB     = ~BAND;
  assign TRIM_ON = TRIM & {3{EN}};
endmodule
