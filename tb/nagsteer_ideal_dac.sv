// Nagsteer ideal output stage

// Stands in for nagsteer_model when the real-number model is not in the build, with ideal unit
// weights, 50 ohm loads and no delay, so the sequencer bench still checks every level.
module nagsteer_model (
    input  logic        clk,
    input  logic        pd,
    input  logic        test_en,
    input  logic [7:0]  d,
    input  logic [11:0] t,
    output real         ioutp,
    output real         ioutn
);

    localparam real VDD = 1.8;
    localparam real LOAD = 50.0;
    localparam real UNIT = 20.0e-6;

    logic [7:0] code;
    int units;

    // Latch D on rising CLK
    always_ff @(posedge clk) code <= d;

    // Sum the units steered to IOUTP
    always_comb begin
        units = 0;
        if (test_en) begin
            for (int i = 0; i < 12; i++)
                if (t[i]) units += (i < 6) ? (1 << i) : 32;
        end else begin
            units = code;
        end
    end

    // Open both sides in power-down
    always @*
        if (pd) begin
            ioutp = VDD;
            ioutn = VDD;
        end else begin
            ioutp = VDD - LOAD * UNIT * units;
            ioutn = VDD - LOAD * UNIT * (255 - units);
        end

endmodule
