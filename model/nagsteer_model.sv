// Nagsteer real-number model
`timescale 1ps / 1fs

module nagsteer_model (
  input  logic        clk,
  input  logic        pd,
  input  logic        test_en,
  input  logic [7:0]  d,
  input  logic [11:0] t,
  output real         ioutp,
  output real         ioutn
);

  localparam int CELLS = 12;

  // bit and unit count of each cell: bit 6 split in two, bit 7 in four
  function automatic int bit_of(input int k);
    return k < 6 ? k : (k < 8 ? 6 : 7);
  endfunction

  function automatic int units_of(input int k);
    return k < 5 ? 1 << k : 32;
  endfunction

  // load and supply
  real vdd     = 1.8;
  real r_load  = 50.0;
  real c_load  = 2.0e-12;
  real c_fixed = 0.0;

  // each cell: current, CLK to current delays, its parallel R and C at IOUT while on, and the
  // charge its switch pair draws from IOUTP and IOUTN through its capacitances as it moves
  real current     [CELLS];
  real rise_ps     [CELLS];
  real fall_ps     [CELLS];
  real conductance [CELLS];
  real capacitance [CELLS];
  real charge_p_rise [CELLS];
  real charge_n_rise [CELLS];
  real charge_p_fall [CELLS];
  real charge_n_fall [CELLS];

  // output samples every step_ps between events
  real step_ps = 10.0;

  integer events = 0;

  // Set nominal parameters (ideal weights, equal delays, no output conductance, no charge),
  // then read the characterised ones if a file is given.
  initial begin
    string path, key;
    integer file, count, index;
    real value, a, b, c, e, f, qpr, qnr, qpf, qnf;
    bit seen [CELLS];
    for (int i = 0; i < CELLS; i++) begin
      current[i]     = 20.0e-6 * units_of(i);
      rise_ps[i]     = 650.0;
      fall_ps[i]     = 650.0;
      conductance[i] = 0.0;
      capacitance[i] = 0.0;
      charge_p_rise[i] = 0.0;
      charge_n_rise[i] = 0.0;
      charge_p_fall[i] = 0.0;
      charge_n_fall[i] = 0.0;
    end
    if ($value$plusargs("params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "nagsteer_model: cannot open %s", path);
      for (int i = 0; i < CELLS; i++) seen[i] = 0;
      while (!$feof(file)) begin
        count = $fscanf(file, "%s", key);
        if (count == 1) begin
          if (key == "cell") begin
            count = $fscanf(file, "%d %g %g %g %g %g %g %g %g %g", index, a, b, c, e, f, qpr, qnr, qpf, qnf);
            if (count != 10 || index < 0 || index >= CELLS)
              $fatal(1, "nagsteer_model: %s: a garbled cell line", path);
            if (!(a > 0.0) || !(b > 0.0) || !(c > 0.0) || e < 0.0 || f < 0.0)
              $fatal(1, "nagsteer_model: %s: cell %0d has a value out of range", path, index);
            current[index] = a;
            rise_ps[index] = b;
            fall_ps[index] = c;
            conductance[index] = e;
            capacitance[index] = f;
            charge_p_rise[index] = qpr;
            charge_n_rise[index] = qnr;
            charge_p_fall[index] = qpf;
            charge_n_fall[index] = qnf;
            seen[index] = 1;
          end else begin
            count = $fscanf(file, "%g", value);
            if (count != 1) $fatal(1, "nagsteer_model: %s: no number after %s", path, key);
            // Icarus compares strings in if, not in case
            if (key == "vdd") vdd = value;
            else if (key == "r_load") r_load = value;
            else if (key == "c_load") c_load = value;
            else if (key == "c_fixed") c_fixed = value;
            else $fatal(1, "nagsteer_model: %s: unknown key %s", path, key);
          end
        end else if (!$feof(file)) begin
          $fatal(1, "nagsteer_model: %s: unreadable text", path);
        end
      end
      $fclose(file);
      for (int i = 0; i < CELLS; i++)
        if (!seen[i]) $fatal(1, "nagsteer_model: %s: cell %0d is missing", path, i);
    end
    if ($value$plusargs("events=%s", path)) events = $fopen(path, "w");
    if ($value$plusargs("step_ps=%g", value)) step_ps = value;
  end

  // retiming latches, transparent while CLK is high; PD stops CLK
  logic [7:0] q;
  always_latch if (clk && !pd) q = d;

  // driver selection: T in test mode, else the cell's bit
  logic [CELLS-1:0] select;
  always_comb
    for (int i = 0; i < CELLS; i++) select[i] = test_en ? t[i] : q[bit_of(i)];

  // switches: each cell moves its delay after its select, PD opens both at once
  logic [CELLS-1:0] steered = '0;
  generate
    for (genvar i = 0; i < CELLS; i++) begin : switches
      always @(select[i])
        if (select[i]) steered[i] <= #(rise_ps[i]) 1'b1;
        else           steered[i] <= #(fall_ps[i]) 1'b0;
    end
  endgenerate

  // settled level and time constant of each output
  //   G = 1 / r_load + sum of the on cells' conductance
  //   v = vdd - I / G
  //   C = c_load + c_fixed + sum of the on cells' capacitance, tau = C / G
  real target_p = 1.8, target_n = 1.8, vp = 1.8, vn = 1.8;
  real tau_p = 100.0e-12, tau_n = 100.0e-12, total_p = 2.0e-12, total_n = 2.0e-12;
  realtime last = 0;

  task automatic settle(input bit to_p, output real level, output real tau, output real total);
    real i_sum, g_sum, c_sum;
    i_sum = 0.0;
    g_sum = 1.0 / r_load;
    c_sum = c_load + c_fixed;
    if (!pd)
      for (int i = 0; i < CELLS; i++)
        if (steered[i] == to_p) begin
          i_sum += current[i];
          g_sum += conductance[i];
          c_sum += capacitance[i];
        end
    level = vdd - i_sum / g_sum;
    tau = c_sum / g_sum;
    total = c_sum;
  endtask

  // Move both outputs to now along their exponentials.
  task automatic advance();
    real h;
    h = ($realtime - last) * 1.0e-12;
    vp = target_p + (vp - target_p) * $exp(-h / tau_p);
    vn = target_n + (vn - target_n) * $exp(-h / tau_n);
    last = $realtime;
    ioutp = vp;
    ioutn = vn;
  endtask

  // Start settled at time 0, after the parameters are read.
  initial begin
    #0;
    settle(1'b1, target_p, tau_p, total_p);
    settle(1'b0, target_n, tau_n, total_n);
    vp = target_p;
    vn = target_n;
    ioutp = vp;
    ioutn = vn;
  end

  // Change the targets at each switch event; the charge drawn through the switches' capacitances
  // steps each output by q / C at the event. Log it for the spectrum.
  logic [CELLS-1:0] previous = '0;
  always @(steered or pd) begin
    real jump_p, jump_n;
    advance();
    jump_p = 0.0;
    jump_n = 0.0;
    for (int i = 0; i < CELLS; i++)
      if (steered[i] !== previous[i] && !pd) begin
        jump_p -= (steered[i] ? charge_p_rise[i] : charge_p_fall[i]) / total_p;
        jump_n -= (steered[i] ? charge_n_rise[i] : charge_n_fall[i]) / total_n;
      end
    previous = steered;
    vp += jump_p;
    vn += jump_n;
    ioutp = vp;
    ioutn = vn;
    settle(1'b1, target_p, tau_p, total_p);
    settle(1'b0, target_n, tau_n, total_n);
    if (events != 0)
      $fdisplay(events, "%.6f %.12e %.12e %.6e %.6e %.6e %.6e", $realtime, target_p, target_n, tau_p, tau_n,
                jump_p, jump_n);
  end

  always #(step_ps) advance();

endmodule
