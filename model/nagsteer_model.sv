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
  localparam int TERMS = 4;
  localparam int WAKE = 0, TEST_RISE = 1, TEST_FALL = 2, FORMS = 3, NONE = -1;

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

  // Forms of the mode changes: wake-up after PD falls, and a cell moved to IOUTP or to IOUTN by
  // T in test mode. Each moves its cells a delay after its cause (PD falling, the T edge), then
  // the moved cell sinks current x (1 - sum a_j e^(-s / tau_j)) on the output it steers to and
  // current x sum b_j e^(-s / tau_j) on the other, s from the move. Index form * TERMS + j.
  real form_delay_ps [FORMS];
  real form_tau_ps   [FORMS * TERMS];
  real form_on       [FORMS * TERMS];
  real form_off      [FORMS * TERMS];

  // output samples every step_ps between events
  real step_ps = 10.0;

  integer events = 0;

  // Set nominal parameters (ideal weights, equal delays, no output conductance, no charge, mode
  // changes that restore the currents at once), then read the characterised ones if a file is given.
  initial begin
    string path, key, name;
    integer file, count, index, form;
    real value, a, b, c, e, f, qpr, qnr, qpf, qnf;
    bit seen [CELLS];
    for (int i = 0; i < FORMS; i++) begin
      form_delay_ps[i] = i == WAKE ? 0.0 : 650.0;
      for (int j = 0; j < TERMS; j++) begin
        form_tau_ps[i * TERMS + j] = 1000.0;
        form_on[i * TERMS + j] = 0.0;
        form_off[i * TERMS + j] = 0.0;
      end
    end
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
          end else if (key == "form") begin
            count = $fscanf(file, "%s %g", name, value);
            if (name == "wake") form = WAKE;
            else if (name == "test_rise") form = TEST_RISE;
            else if (name == "test_fall") form = TEST_FALL;
            else form = NONE;
            if (count != 2 || form == NONE || !(value >= 0.0))
              $fatal(1, "nagsteer_model: %s: a garbled form line", path);
            form_delay_ps[form] = value;
            for (int j = 0; j < TERMS; j++) begin
              count = $fscanf(file, "%g %g %g", a, b, c);
              if (count != 3 || !(a > 0.0) || b != b || c != c)
                $fatal(1, "nagsteer_model: %s: form %s has a garbled term", path, name);
              form_tau_ps[form * TERMS + j] = a;
              form_on[form * TERMS + j] = b;
              form_off[form * TERMS + j] = c;
            end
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

  // Switches: each cell moves its delay after its select, with the test path's delay in test
  // mode. Bit 2i is cell i's side (1 for IOUTP), bit 2i + 1 set for a move by the test path; both
  // land in one assignment, so that no event sees one without the other.
  logic [2*CELLS-1:0] steer = '0;

  generate
    for (genvar i = 0; i < CELLS; i++) begin : switches
      always @(select[i])
        if (test_en) steer[2 * i +: 2] <= #(form_delay_ps[select[i] ? TEST_RISE : TEST_FALL]) {1'b1, select[i]};
        else if (select[i]) steer[2 * i +: 2] <= #(rise_ps[i]) 2'b01;
        else steer[2 * i +: 2] <= #(fall_ps[i]) 2'b00;
    end
  endgenerate

  // Power-down opens every switch at once; the cells come back the wake form's delay after PD
  // falls, if PD is still low then.
  logic awake = 1'b1;
  logic wake_tick = 1'b0;
  realtime pd_fell = 0;
  always @(pd)
    if (pd) awake = 1'b0;
    else begin
      pd_fell = $realtime;
      wake_tick <= #(form_delay_ps[WAKE]) ~wake_tick;
    end
  always @(wake_tick)
    if (!pd && $realtime - pd_fell >= form_delay_ps[WAKE] - 1.0e-3) awake = 1'b1;

  // settled level and time constant of each output
  //   G = 1 / r_load + sum of the on cells' conductance
  //   v = vdd - I / G
  //   C = c_load + c_fixed + sum of the on cells' capacitance, tau = C / G
  real target_p = 1.8, target_n = 1.8, vp = 1.8, vn = 1.8;
  real tau_p = 100.0e-12, tau_n = 100.0e-12, total_p = 2.0e-12, total_n = 2.0e-12;
  real g_p = 0.02, g_n = 0.02;
  realtime last = 0;

  // the steering and wake state that the outputs follow since the last event
  logic [CELLS-1:0] previous = '0;
  logic was_awake = 1'b1;

  // the form each cell is settling in
  int form_of [CELLS];
  bit forming = 1'b0;
  initial for (int i = 0; i < CELLS; i++) form_of[i] = NONE;

  task automatic settle(input bit to_p, output real level, output real tau, output real total,
                        output real g);
    real i_sum, g_sum, c_sum;
    i_sum = 0.0;
    g_sum = 1.0 / r_load;
    c_sum = c_load + c_fixed;
    if (awake)
      for (int i = 0; i < CELLS; i++)
        if (steer[2 * i] == to_p) begin
          i_sum += current[i];
          g_sum += conductance[i];
          c_sum += capacitance[i];
        end
    level = vdd - i_sum / g_sum;
    tau = c_sum / g_sum;
    total = c_sum;
    g = g_sum;
  endtask

  // Response of an output's pole (tau_out) over h to a current term decaying with tau, per
  // ampere of the term's value at the start and per siemens of the output: exact for an exponential.
  function automatic real term_shape(input real tau, input real tau_out, input real h);
    if (tau - tau_out < 1.0e-6 * tau_out && tau_out - tau < 1.0e-6 * tau_out)
      return (h / tau_out) * $exp(-h / tau_out);
    return tau / (tau - tau_out) * ($exp(-h / tau) - $exp(-h / tau_out));
  endfunction

  // Move both outputs to now along their exponentials, with the current terms of the cells
  // that are settling in a form. Each term's decay e^(-age / tau) is kept per cell.
  real term_left [CELLS * TERMS];
  real shape_p [FORMS * TERMS], shape_n [FORMS * TERMS], decay [FORMS * TERMS];

  task automatic advance();
    real h, tau, amp_on, amp_off, drop_p, drop_n, most;
    int f, k;
    h = ($realtime - last) * 1.0e-12;
    drop_p = 0.0;
    drop_n = 0.0;
    if (forming && was_awake && h > 0.0) begin
      for (int m = 0; m < FORMS * TERMS; m++) begin
        tau = form_tau_ps[m] * 1.0e-12;
        decay[m] = $exp(-h / tau);
        shape_p[m] = term_shape(tau, tau_p, h) / g_p;
        shape_n[m] = term_shape(tau, tau_n, h) / g_n;
      end
      forming = 1'b0;
      for (int i = 0; i < CELLS; i++)
        if (form_of[i] != NONE) begin
          f = form_of[i];
          most = 0.0;
          for (int j = 0; j < TERMS; j++) begin
            k = f * TERMS + j;
            amp_on = -current[i] * form_on[k] * term_left[i * TERMS + j];
            amp_off = current[i] * form_off[k] * term_left[i * TERMS + j];
            drop_p += (previous[i] ? amp_on : amp_off) * shape_p[k];
            drop_n += (previous[i] ? amp_off : amp_on) * shape_n[k];
            term_left[i * TERMS + j] *= decay[k];
            if (term_left[i * TERMS + j] > most) most = term_left[i * TERMS + j];
          end
          if (most < 1.0e-9) form_of[i] = NONE;
          else forming = 1'b1;
        end
    end
    vp = target_p + (vp - target_p) * $exp(-h / tau_p) - drop_p;
    vn = target_n + (vn - target_n) * $exp(-h / tau_n) - drop_n;
    last = $realtime;
    ioutp = vp;
    ioutn = vn;
  endtask

  // Start a form on one cell now.
  task automatic start_form(input int i, input int form);
    form_of[i] = form;
    for (int j = 0; j < TERMS; j++) term_left[i * TERMS + j] = 1.0;
    forming = 1'b1;
  endtask

  // Start settled at time 0, after the parameters are read.
  initial begin
    #0;
    settle(1'b1, target_p, tau_p, total_p, g_p);
    settle(1'b0, target_n, tau_n, total_n, g_n);
    vp = target_p;
    vn = target_n;
    ioutp = vp;
    ioutn = vn;
  end

  // Change the targets at each switch or wake event; the charge drawn through the switches'
  // capacitances steps each output by q / C at the event. Start the forms: every cell at
  // wake-up, a cell moved by the test path at its move; none in power-down. Log the event for
  // the spectrum, which the forms, absent in service, do not enter.
  always @(steer or awake) begin
    real jump_p, jump_n;
    advance();
    jump_p = 0.0;
    jump_n = 0.0;
    for (int i = 0; i < CELLS; i++) begin
      if (steer[2 * i] !== previous[i] && awake) begin
        jump_p -= (steer[2 * i] ? charge_p_rise[i] : charge_p_fall[i]) / total_p;
        jump_n -= (steer[2 * i] ? charge_n_rise[i] : charge_n_fall[i]) / total_n;
        if (steer[2 * i + 1] && was_awake) start_form(i, steer[2 * i] ? TEST_RISE : TEST_FALL);
      end
      if (!awake) form_of[i] = NONE;
      else if (!was_awake) start_form(i, WAKE);
    end
    for (int i = 0; i < CELLS; i++) previous[i] = steer[2 * i];
    was_awake = awake;
    vp += jump_p;
    vn += jump_n;
    ioutp = vp;
    ioutn = vn;
    settle(1'b1, target_p, tau_p, total_p, g_p);
    settle(1'b0, target_n, tau_n, total_n, g_n);
    if (events != 0)
      $fdisplay(events, "%.6f %.12e %.12e %.6e %.6e %.6e %.6e", $realtime, target_p, target_n, tau_p, tau_n,
                jump_p, jump_n);
  end

  always #(step_ps) advance();

endmodule
