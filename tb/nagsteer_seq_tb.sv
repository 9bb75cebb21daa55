// Nagsteer sequencer bench

`timescale 1ns / 1ps

module nagsteer_seq_tb;

    localparam real PERIOD = 10.0;
    localparam real SAMPLE = 9.0;
    localparam real LSB_VOLTS = 2.0e-3;
    localparam real TOLERANCE_LSB = 0.5;
    localparam int  ENTRY_EDGES = 3;
    localparam int  ALL_OFF = 0;
    localparam int  ALL_ON = 13;
    localparam int  STATES = 14;

    logic        clk = 1'b0;
    logic        test_en;
    logic        pd;
    logic [7:0]  d;
    logic [11:0] t;
    real         ioutp, ioutn, vd;

    localparam int WALK = 0;
    localparam int LEVEL = 1;
    localparam int PD = 2;
    localparam int TEST_EN = 3;
    localparam int ILLEGAL = 4;

    int failures [5] = '{0, 0, 0, 0, 0};
    int reset_unknown = 0;
    int states_checked = 0;
    int entry_edges = -1;
    real level_error_max_lsb = 0.0;
    bit checking_unknown = 1'b0;

    nagsteer_seq dut (
        .clk    (clk),
        .test_en(test_en),
        .pd     (pd),
        .t      (t)
    );

    nagsteer_model dac (
        .clk    (clk),
        .pd     (pd),
        .test_en(test_en),
        .d      (d),
        .t      (t),
        .ioutp  (ioutp),
        .ioutn  (ioutn)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    always @(ioutp or ioutn) vd = ioutn - ioutp;

    // Count unknown outputs from the moment the inputs are driven. In RTL the decoder's if
    // reads an unknown state as all-off, so the state register is watched too
    logic [3:0] state_probe;
`ifdef GATES
    assign state_probe = 4'h0;
`else
    assign state_probe = dut.state;
`endif

    always @(t or state_probe)
        if (checking_unknown && ($isunknown(t) || $isunknown(state_probe))) begin
            reset_unknown++;
            $display("%0.1f ns: unknown output t = %b, state %b", $realtime, t, state_probe);
        end

    function automatic logic [11:0] levels (int state);
        if (state == ALL_ON)
            return 12'hFFF;
        else if (state > ALL_OFF && state < ALL_ON)
            return 12'd1 << (state - 1);
        else
            return 12'h000;
    endfunction

    // Weigh a cell pattern, 2^k units for cells 0 to 5 and 32 for cells 6 to 11
    function automatic int units (logic [11:0] cells);
        int sum = 0;
        for (int i = 0; i < 12; i++)
            if (cells[i]) sum += (i < 6) ? (1 << i) : 32;
        return sum;
    endfunction

    // Check one walk state, its pattern and the differential level it gives
    task automatic check_state (int state, string scene, int kind);
        real expected, error_lsb;
        if (t !== levels(state)) begin
            failures[kind]++;
            $display("%0.1f ns: %s: state %0d expected t = %h, got %h", $realtime, scene, state,
                     levels(state), t);
        end
        if (!pd) begin
            expected = (units(levels(state)) - 127.5) * LSB_VOLTS;
            error_lsb = (vd - expected) / LSB_VOLTS;
            if (error_lsb < 0.0) error_lsb = -error_lsb;
            if (error_lsb > level_error_max_lsb) level_error_max_lsb = error_lsb;
            if (!(error_lsb <= TOLERANCE_LSB)) begin
                failures[LEVEL]++;
                $display("%0.1f ns: %s: state %0d vd = %f mV, expected %f mV", $realtime, scene,
                         state, vd * 1.0e3, expected * 1.0e3);
            end
        end
        states_checked++;
    endtask

    // Wait for the next rising CLK and move to the sampling instant before the one after
    task automatic next_sample;
        @(posedge clk);
        #(SAMPLE);
    endtask

    // Walk from a known state for a number of edges, checking each
    task automatic walk_from (int state, int edges, string scene, int kind);
        for (int i = 0; i < edges; i++) begin
            next_sample();
            state = (state + 1) % STATES;
            check_state(state, scene, kind);
        end
    endtask

    // Check the re-entry after a disable, all-off for the synchroniser's edges and then cell 0
    task automatic reenter (string scene, int kind);
        for (int i = 1; i < ENTRY_EDGES; i++) begin
            next_sample();
            check_state(ALL_OFF, scene, kind);
        end
        walk_from(ALL_OFF, 4, scene, kind);
    endtask

    // Pulse a disabling input in the middle of a state and check the clear and the re-entry
    task automatic disable_pulse (bit use_pd, real width, string scene, int kind);
        if (use_pd) pd = 1'b1; else test_en = 1'b0;
        #0.5;
        if (t !== 12'h000) begin
            failures[kind]++;
            $display("%0.1f ns: %s: t = %h 0.5 ns after the pulse began", $realtime, scene, t);
        end
        #(width - 0.5);
        if (t !== 12'h000) begin
            failures[kind]++;
            $display("%0.1f ns: %s: t = %h at the end of the pulse", $realtime, scene, t);
        end
        if (use_pd) pd = 1'b0; else test_en = 1'b1;
    endtask

    // Hold the walk and count the cleared edges
    task automatic hold_edges (int edges, string scene, int kind);
        for (int i = 0; i < edges; i++) begin
            next_sample();
            check_state(ALL_OFF, scene, kind);
        end
    endtask

`ifndef GATES
    // Force an illegal state into the register between edges, which must go all-off at the next edge
    logic [3:0] forced_state;

    task automatic force_illegal (logic [3:0] value);
        forced_state = value;
        force dut.state = forced_state;
        #0.1;
        release dut.state;
        hold_edges(1, "illegal", ILLEGAL);
        walk_from(ALL_OFF, 2, "illegal", ILLEGAL);
    endtask
`endif

    initial begin
        int seq_failures;

        // Power up with the inputs unknown until 1 ns, then PD high and TEST_EN low, before any CLK edge
        #1.0;
        pd = 1'b1;
        test_en = 1'b0;
        d = 8'h00;
        #0.1;
        checking_unknown = 1'b1;
        if ($isunknown(t) || $isunknown(state_probe)) begin
            reset_unknown++;
            $display("%0.1f ns: unknown output t = %b after power-up", $realtime, t);
        end
        $display("power-up checked at %0.1f ns", $realtime);

        // PD overrides test mode
        #1.0;
        test_en = 1'b1;
        hold_edges(5, "pd holds", PD);

        // Hold all-off with TEST_EN low while awake, D driving the DAC
        pd = 1'b0;
        test_en = 1'b0;
        hold_edges(4, "test_en low", TEST_EN);
        $display("hold cases checked at %0.1f ns", $realtime);

        // Enter test mode in the CLK low phase and count the edges to cell 0
        @(negedge clk);
        #2.0;
        test_en = 1'b1;
        for (int edge_count = 1; edge_count <= 8 && entry_edges < 0; edge_count++) begin
            next_sample();
            if (t === levels(1)) entry_edges = edge_count;
            else check_state(ALL_OFF, "entry", WALK);
        end
        if (entry_edges != ENTRY_EDGES) begin
            failures[WALK]++;
            $display("%0.1f ns: entry took %0d edges, expected %0d", $realtime, entry_edges,
                     ENTRY_EDGES);
        end
        check_state(1, "walk", WALK);

        // Walk three rounds from cell 0
        walk_from(1, 3 * STATES, "walk", WALK);
        $display("walk checked at %0.1f ns, %0d states", $realtime, states_checked);

        // PD pulses mid-walk, short and across four edges
        walk_from(1, 4, "walk", WALK);
        @(negedge clk);
        disable_pulse(1'b1, 3.0, "pd pulse", PD);
        reenter("pd pulse", PD);
        @(negedge clk);
        pd = 1'b1;
        hold_edges(4, "pd held", PD);
        @(negedge clk);
        pd = 1'b0;
        reenter("pd held", PD);
        $display("pd cases checked at %0.1f ns", $realtime);

        // TEST_EN pulse mid-walk
        walk_from(4, 5, "walk", WALK);
        @(negedge clk);
        disable_pulse(1'b0, 3.0, "test_en pulse", TEST_EN);
        reenter("test_en pulse", TEST_EN);
        $display("test_en cases checked at %0.1f ns", $realtime);

`ifndef GATES
        // Illegal states from a forced register
        @(negedge clk);
        force_illegal(4'd14);
        walk_from(2, 3, "walk", WALK);
        @(negedge clk);
        force_illegal(4'd15);
        $display("illegal states checked at %0.1f ns", $realtime);
`endif

        // Report
        seq_failures = failures[WALK] + failures[LEVEL] + failures[PD] + failures[TEST_EN]
                     + failures[ILLEGAL];
        $display("states_checked = %0d", states_checked);
        $display("entry_edges = %0d", entry_edges);
        $display("walk_failures = %0d", failures[WALK]);
        $display("level_failures = %0d", failures[LEVEL]);
        $display("pd_failures = %0d", failures[PD]);
        $display("test_en_failures = %0d", failures[TEST_EN]);
        $display("illegal_failures = %0d", failures[ILLEGAL]);
        $display("level_error_max_lsb = %.4f", level_error_max_lsb);
        $display("reset_unknown = %0d", reset_unknown);
        $display("seq_failures = %0d", seq_failures);
        $finish;
    end

endmodule
