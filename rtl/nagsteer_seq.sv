// Nagsteer test-mode sequencer

module nagsteer_seq (
    input  logic        clk,
    input  logic        test_en,
    input  logic        pd,
    output logic [11:0] t
);

    localparam logic [3:0] ALL_OFF = 4'd0;
    localparam logic [3:0] ALL_ON  = 4'd13;

    logic test_meta, test_sync;
    logic awake_meta, awake_sync;
    logic walk_enable, walk_clock;
    logic [3:0] state, next_state;

    // Synchronise TEST_EN, cleared at once while low and released on the second CLK edge.
    // The first flop samples the pin rather than a constant 1, so that in power-down no flop
    // takes a 1 at D against its reset on every CLK edge.
    always_ff @(posedge clk or negedge test_en)
        if (!test_en) {test_sync, test_meta} <= 2'b00;
        else          {test_sync, test_meta} <= {test_meta, test_en};

    // Synchronise PD the same way, so that PD overrides test mode without a clock
    always_ff @(posedge clk or posedge pd)
        if (pd) {awake_sync, awake_meta} <= 2'b00;
        else    {awake_sync, awake_meta} <= {awake_meta, !pd};

    assign walk_enable = test_sync & awake_sync;

    // Gate the walk clock. The kit cell latches the enable while CLK is low, so no edge is cut.
    sky130_fd_sc_hd__dlclkp_1 walk_gate (
        .CLK (clk),
        .GATE(walk_enable),
        .GCLK(walk_clock)
    );

    // Decode a walk state, all-off outside the walk
    function automatic logic [11:0] cells_of (logic [3:0] walk_state);
        if (walk_state == ALL_ON)                               return 12'hFFF;
        else if (walk_state != ALL_OFF && walk_state < ALL_ON) return 12'd1 << (walk_state - 4'd1);
        else                                                    return 12'h000;
    endfunction

    assign next_state = (state >= ALL_ON) ? ALL_OFF : state + 4'd1;

    // Step the walk from all-off through cell 0 to cell 11 and all-on, and out of illegal states.
    // T is registered from the decoded next state, so no decode hazard reaches the switches.
    always_ff @(posedge walk_clock or negedge walk_enable)
        if (!walk_enable) begin
            state <= ALL_OFF;
            t     <= 12'h000;
        end else begin
            state <= next_state;
            t     <= cells_of(next_state);
        end

endmodule
