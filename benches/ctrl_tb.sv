// Exhaustive testbench of rtl/ctrl.sv: all 128 vectors of {EN, BAND[2:0], TRIM[2:0]}.
// The expected outputs come from the function as ip/ctrl.spice's header states it, written here bit by
// bit with conditions (not by a second instance of ctrl):
//   SWk = BANDk, SWBk = not BANDk, EN_ON = EN, EN_OFF = not EN, TRIM_ONk = TRIMk and EN.
// Vector v (0 to 127) drives EN = v[6], BAND = v[5:3], TRIM = v[2:0]. Each output is compared with !==,
// so an X or Z output counts as a failure. Prints each failing vector (words only, no '=' sign, so the
// sign-off tool reads no figure from it) and at the end 'failures = N'.
// With +dump=FILE it also writes, one line a vector, the vector index and the design's 11 outputs as
// bits in ip/ctrl.spice's port order (EN_ON EN_OFF SW2 SW1 SW0 SWB2 SWB1 SWB0 TRIM_ON2 TRIM_ON1
// TRIM_ON0): the expected levels of benches/ctrl_spice.py.
`timescale 1ns / 1ps
module ctrl_tb;
  logic       en;
  logic [2:0] band;
  logic [2:0] trim;
  logic       en_on, en_off;
  logic [2:0] sw, swb, trim_on;

  ctrl dut (
      .EN(en),
      .BAND(band),
      .TRIM(trim),
      .EN_ON(en_on),
      .EN_OFF(en_off),
      .SW(sw),
      .SWB(swb),
      .TRIM_ON(trim_on)
  );

  integer failures;
  integer vectors;
  integer fd;
  string  dump_file;
  logic   exp_en_on, exp_en_off;
  logic [2:0] exp_sw, exp_swb, exp_trim_on;

  initial begin
    failures = 0;
    vectors  = 0;
    fd       = 0;
    if ($value$plusargs("dump=%s", dump_file)) begin
      fd = $fopen(dump_file, "w");
      if (fd == 0) begin
        $display("ctrl_tb: cannot open the dump file %s", dump_file);
        $fatal(1);
      end
    end
    for (int v = 0; v < 128; v++) begin
      en   = v[6];
      band = v[5:3];
      trim = v[2:0];
      #10;
      // The specification of the function, bit by bit.
      exp_en_on  = (v[6] == 1'b1) ? 1'b1 : 1'b0;
      exp_en_off = (v[6] == 1'b1) ? 1'b0 : 1'b1;
      for (int k = 0; k < 3; k++) begin
        if (v[3+k] == 1'b1) begin
          exp_sw[k]  = 1'b1;
          exp_swb[k] = 1'b0;
        end else begin
          exp_sw[k]  = 1'b0;
          exp_swb[k] = 1'b1;
        end
        if (v[6] == 1'b1 && v[k] == 1'b1) exp_trim_on[k] = 1'b1;
        else exp_trim_on[k] = 1'b0;
      end
      vectors++;
      if (en_on !== exp_en_on || en_off !== exp_en_off || sw !== exp_sw || swb !== exp_swb ||
          trim_on !== exp_trim_on) begin
        failures++;
        $display("FAIL vector %0d (EN %b BAND %b TRIM %b): got EN_ON %b EN_OFF %b SW %b SWB %b TRIM_ON %b, expected EN_ON %b EN_OFF %b SW %b SWB %b TRIM_ON %b",
                 v, en, band, trim, en_on, en_off, sw, swb, trim_on, exp_en_on, exp_en_off, exp_sw,
                 exp_swb, exp_trim_on);
      end
      if (fd != 0)
        $fdisplay(fd, "%0d %b %b %b %b %b %b %b %b %b %b %b", v, en_on, en_off, sw[2], sw[1], sw[0],
                  swb[2], swb[1], swb[0], trim_on[2], trim_on[1], trim_on[0]);
    end
    if (fd != 0) $fclose(fd);
    // A short run is a failure too: every one of the 128 vectors must have been applied.
    if (vectors != 128) failures += 128 - vectors;
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
