`timescale 1ns/1ps

// Power-up reset test of pbx_ctrl: every flop starts unknown and every input is driven.

module pbx_ctrl_reset_tb;

    localparam realtime PERIOD = 1000.0;

    logic clk = 1'b0;
    logic rst_n;
    logic chop_en = 1'b1;
    logic q = 1'b1;
    logic cmp_clk, chop, int_rst, bs;

    pbx_ctrl dut (
        .clk(clk), .rst_n(rst_n), .chop_en(chop_en), .q(q),
        .cmp_clk(cmp_clk), .chop(chop), .int_rst(int_rst), .bs(bs)
    );

    always #(PERIOD / 2) clk = ~clk;
    always @(posedge clk) q <= #3 ~q;

    // An output counts once, however often it is seen unknown.
    logic [3:0] unknown = 4'b0000;

    task automatic sample(input string label);
        logic [3:0] outputs;
        outputs = {cmp_clk, chop, int_rst, bs};
        for (int i = 0; i < 4; i++) begin
            if ($isunknown(outputs[i])) begin
                unknown[i] = 1'b1;
                $display("unknown output %0d (%s) = %b at %0.3f ns", i, label, outputs[i], $realtime);
            end
        end
    endtask

    initial begin
        // RST_N is undriven for the first nanosecond of power-up
        #1 rst_n = 1'b0;

        // reset held over two clocks, in both clock phases
        #(PERIOD / 4 - 1);
        sample("reset, clk low");
        #(2 * PERIOD);
        sample("reset after two clocks, clk low");
        #(PERIOD / 2);
        sample("reset after two clocks, clk high");

        // released, then a clock or two later
        rst_n = 1'b1;
        #(2 * PERIOD);
        sample("two clocks after release, clk high");
        #(PERIOD / 2);
        sample("two clocks after release, clk low");

        $display("reset_x = %0d", $countones(unknown));
        $finish;
    end

endmodule
