// tb_model: sar10_model at 1.3 MHz, 100 kS/s, from reset as adc_dc runs; writes the codes.

// Plusargs (the model reads +params, +seed, +noise itself):
//   +out=FILE  +n=N  +vcm=V (default 0.5)  +mode=sine|ramp|levels  [+held=FILE]
//   sine:   +bin=K +amp=V [+phase=RAD]  vid(t) = amp sin(2 pi K/N fs t + phase), amp peak differential
//   ramp:   +lo=V +hi=V                 conversion m: vid = lo + (hi - lo) (m + 0.5)/N
//   levels: +levels=FILE                one vid a line; line 0 also through reset and calibration
// The input moves at trk's fall, so it is exact at the sample 1 ps later; before the first
// converting sample it holds conversion 0's value (sine: live, from the time of each sample).
// A sine also moves every TGRID while trk is high, so that the model has its slope at the sample.
// FILE gets the code of each converting conversion, one decimal integer a line, N lines; +held's
// FILE the model's held difference (V) of each, N lines.

`timescale 1ns / 1ps

module tb_model;

  localparam real TCLK = 1.0e9 / 1.3e6;  // ns, 13 cycles a conversion
  localparam real FS   = 100.0e3;        // S/s
  localparam real TRST = 3000.0;         // ns, RST_N released
  localparam real PI   = 3.14159265358979323846;
  localparam real TGRID = 10.0;          // ns, a sine's moves while trk is high

  real        vip, vin;
  logic       clk;
  logic       rst_n = 1'b0;
  logic [9:0] dout;
  logic       eoc;

  sar10_model u_dut (
      .vip  (vip),
      .vin  (vin),
      .clk  (clk),
      .rst_n(rst_n),
      .dout (dout),
      .eoc  (eoc)
  );

  // ---- plusargs -------------------------------------------------------------------------
  string out_file, mode, lev_file, line, held_file;
  int    n, bin, fd_out, fd_lev, fd_held = 0;
  real   vcm, amp, phase, lo, hi, v;
  real   lev[$];

  typedef enum int {SINE, RAMP, LEVELS} kind_t;
  kind_t kind;

  initial begin
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "tb_model: no +out=FILE");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_model: no +mode=sine|ramp|levels");
    if (!$value$plusargs("vcm=%f", vcm)) vcm = 0.5;
    if (mode == "sine") begin
      kind = SINE;
      if (!$value$plusargs("n=%d", n)) $fatal(1, "tb_model: no +n=N");
      if (!$value$plusargs("bin=%d", bin)) $fatal(1, "tb_model: sine needs +bin=K");
      if (!$value$plusargs("amp=%f", amp)) $fatal(1, "tb_model: sine needs +amp=V");
      if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
    end else if (mode == "ramp") begin
      kind = RAMP;
      if (!$value$plusargs("n=%d", n)) $fatal(1, "tb_model: no +n=N");
      if (!$value$plusargs("lo=%f", lo) || !$value$plusargs("hi=%f", hi))
        $fatal(1, "tb_model: ramp needs +lo=V +hi=V");
    end else if (mode == "levels") begin
      kind = LEVELS;
      if (!$value$plusargs("levels=%s", lev_file)) $fatal(1, "tb_model: levels needs +levels=FILE");
      fd_lev = $fopen(lev_file, "r");
      if (fd_lev == 0) $fatal(1, "tb_model: %s missing", lev_file);
      while ($fgets(line, fd_lev)) begin
        string extra;
        int k;
        k = $sscanf(line, "%f %s", v, extra);
        if (k != 1) $fatal(1, "tb_model: %s:%0d: not one number: %s", lev_file, lev.size() + 1, line);
        lev.push_back(v);
      end
      $fclose(fd_lev);
      if (lev.size() == 0) $fatal(1, "tb_model: %s is empty", lev_file);
      // +n, when given, must agree with the file
      if ($value$plusargs("n=%d", n) && n != lev.size())
        $fatal(1, "tb_model: +n=%0d but %s has %0d lines", n, lev_file, lev.size());
      n = lev.size();
    end else $fatal(1, "tb_model: +mode=%s, not sine, ramp or levels", mode);
    if (n < 1) $fatal(1, "tb_model: +n=%0d", n);
    fd_out = $fopen(out_file, "w");
    if (fd_out == 0) $fatal(1, "tb_model: cannot write %s", out_file);
    if ($value$plusargs("held=%s", held_file)) begin
      fd_held = $fopen(held_file, "w");
      if (fd_held == 0) $fatal(1, "tb_model: cannot write %s", held_file);
    end
  end

  // ---- input ----------------------------------------------------------------------------
  // conversion m's differential input; t in ns, the sampling instant
  function automatic real vid_of(input int m, input real t);
    if (m >= n) m = n - 1;
    case (kind)
      SINE:    return amp * $sin(2.0 * PI * bin / n * FS * t * 1.0e-9 + phase);
      RAMP:    return lo + (hi - lo) * (m + 0.5) / n;
      default: return lev[m];
    endcase
  endfunction

  task automatic drive(input real vid);
    vip = vcm + vid / 2;
    vin = vcm - vid / 2;
  endtask

  int   samples = 0;     // trk falls from 1 since time 0: the first is the calibration's
  logic trk_was = 1'b0;

  initial begin
    #0 drive(vid_of(0, 0.0));
  end

  always @(u_dut.trk) begin
    if (trk_was === 1'b1 && u_dut.trk === 1'b0) begin
      drive(vid_of(samples > 0 ? samples - 1 : 0, $realtime));
      samples++;
    end
    trk_was = u_dut.trk;
  end

  // a sine moves on the grid while trk is high (its first move at the rise)
  always @(posedge u_dut.trk)
    if (kind == SINE)
      while (u_dut.trk === 1'b1) begin
        drive(vid_of(0, $realtime));
        #(TGRID);
      end

  // the held difference of converting sample m, after the model's sample 1 ps past trk's fall
  int held_done = 0;

  always @(negedge u_dut.trk)
    if (fd_held != 0) begin
      #0.002;
      if (samples >= 2 && held_done < n) begin
        $fdisplay(fd_held, "%.12e", u_dut.held);
        held_done++;
        if (held_done == n) $fclose(fd_held);
      end
    end

  // ---- clock and reset: edges on an absolute grid, so that no rounding accumulates -------
  sar10_clock #(.TCLK(TCLK)) u_clk (.clk(clk));

  initial #(TRST) rst_n = 1'b1;

  // ---- codes ----------------------------------------------------------------------------
  int done = 0;

  always @(dout or eoc)
    if (eoc === 1'b1 && $isunknown(dout)) $fatal(1, "tb_model: dout = %b with EOC high at %t", dout, $realtime);

  always @(negedge clk)
    if (eoc === 1'b1 && done < n) begin
      $fdisplay(fd_out, "%0d", dout);
      done++;
      if (done == n) begin
        $fclose(fd_out);
        $display("conversions = %0d", n);
        $finish;
      end
    end

  // a conversion every 13 cycles after the two of the calibration: a stall is an error
  initial begin
    #1;
    #((48.0 + 13.0 * n) * TCLK);
    $fatal(1, "tb_model: %0d of %0d conversions by %t", done, n, $realtime);
  end

endmodule
