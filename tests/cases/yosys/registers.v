// Shift register, latch and clock gate that need no logic gates once mapped.
module registers (
    input  wire clk,
    input  wire reset_n,
    input  wire serial_in,
    output wire serial_out,
    input  wire gate,
    input  wire latch_in,
    output reg  latch_out,
    input  wire clock_enable,
    output wire gated_clk
);

    reg [2:0] shift;
    reg       stage;

    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            shift <= 3'b000;
        else
            shift <= {shift[1:0], serial_in};

    always @(posedge clk)
        stage <= shift[2];

    assign serial_out = stage;

    always @*
        if (gate)
            latch_out = latch_in;

    sky130_fd_sc_hd__dlclkp_4 clock_gate (
        .CLK(clk),
        .GATE(clock_enable),
        .GCLK(gated_clk)
    );

endmodule
