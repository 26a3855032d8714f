// Clock and reset control for the Panbrix modulator.
// RST_N is asserted asynchronously and released through a two-stage synchroniser, and the
// integrators are held shorted (int_rst) from reset until two clocks after that release.
// The comparator is clocked by clk itself and the choppers follow clk while chop_en is high,
// so both chopper edges line up with the feedback DAC's. The comparator decision q settles a
// few ns after the rising edge and is registered into bs on the falling edge, which keeps bs
// stable around every rising edge.

module pbx_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic chop_en,
    input  logic q,
    output logic cmp_clk,
    output logic chop,
    output logic int_rst,
    output logic bs
);

    logic [1:0] sync;
    logic [1:0] hold;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    // integrator reset, two clocks past release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) hold <= 2'b00;
        else        hold <= {hold[0], sync[1]};
    end

    assign int_rst = ~hold[1];

    // bitstream on the falling edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) bs <= 1'b0;
        else        bs <= q;
    end

    assign cmp_clk = clk;
    assign chop    = clk & chop_en;

endmodule
