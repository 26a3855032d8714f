`timescale 1ns/1ps

// Self-checking testbench of pbx_ctrl driving the modulator model.
// INT_RST must fall exactly on the fourth rising CLK edge after RST_N rises: two edges for the
// synchroniser, then the two edges of the integrator hold. A release 5 ns before a rising edge
// counts that edge as the first, and a release 5 ns after one counts the next.

module pbx_ctrl_tb;

    localparam realtime PERIOD = 1000.0;
    localparam realtime SETTLE = 0.001;
    localparam int RELEASE_EDGES = 4;

    logic clk = 1'b0;
    logic rst_n;
    logic chop_en = 1'b1;
    logic [6:0] trim = 7'd64;
    logic q;
    logic cmp_clk, chop, int_rst, bs;

    int checks = 0;
    int failures = 0;

    pbx_ctrl dut (
        .clk(clk), .rst_n(rst_n), .chop_en(chop_en), .q(q),
        .cmp_clk(cmp_clk), .chop(chop), .int_rst(int_rst), .bs(bs)
    );

    pbx_model model (
        .cmp_clk(cmp_clk), .chop(chop), .int_rst(int_rst), .trim(trim), .q(q)
    );

    // 1 MHz, rising edges at 500 ns + k us
    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // clock outputs
    always @(clk or chop_en or cmp_clk or chop) begin
        #SETTLE;
        check(cmp_clk === clk, $sformatf("cmp_clk %b against clk %b", cmp_clk, clk));
        check(chop === (clk & chop_en),
              $sformatf("chop %b with clk %b and chop_en %b", chop, clk, chop_en));
    end

    // expected integrator reset
    int edges_after_release = 0;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) edges_after_release <= 0;
        else if (edges_after_release < RELEASE_EDGES) edges_after_release <= edges_after_release + 1;
    end

    wire expected_int_rst = !rst_n || edges_after_release < RELEASE_EDGES;

    always @(clk or rst_n or int_rst) begin
        #SETTLE;
        check(int_rst === expected_int_rst,
              $sformatf("int_rst %b, expected %b, %0d edges after release", int_rst,
                        expected_int_rst, edges_after_release));
    end

    realtime int_rst_fall = -1.0;
    always @(negedge int_rst) int_rst_fall = $realtime;

    // bitstream
    logic q_at_fall;
    realtime last_fall = -1.0;
    int q_ones = 0;
    int q_zeros = 0;

    always @(negedge clk) begin
        q_at_fall = q;
        last_fall = $realtime;
        #SETTLE;
        if (rst_n) begin
            check(bs === q_at_fall, $sformatf("bs %b after the falling edge, q was %b", bs, q_at_fall));
            if (q_at_fall === 1'b1) q_ones++;
            if (q_at_fall === 1'b0) q_zeros++;
        end else begin
            check(bs === 1'b0, $sformatf("bs %b in reset", bs));
        end
    end

    // Q moves a few ns after the rising edge, so BS is also checked once Q has settled.
    always @(posedge clk) begin
        logic bs_before;
        bs_before = bs;
        #SETTLE;
        check(bs === bs_before, $sformatf("bs moved from %b to %b at the rising edge", bs_before, bs));
        #(PERIOD / 4);
        if (rst_n) check(bs === bs_before, $sformatf("bs moved from %b to %b after q settled", bs_before, bs));
    end

    always @(bs) begin
        if (rst_n) check($realtime == last_fall, $sformatf("bs changed to %b away from a falling edge", bs));
    end

    // stimulus helpers
    task automatic release_reset(input realtime at, input realtime expected_fall, input string label);
        #(at - $realtime);
        rst_n = 1'b1;
        #(expected_fall - $realtime + 10.0);
        check(int_rst_fall == expected_fall,
              $sformatf("%s: int_rst fell at %0.3f ns, expected %0.3f ns", label, int_rst_fall,
                        expected_fall));
    endtask

    task automatic assert_reset(input realtime at, input string label);
        #(at - $realtime);
        rst_n = 1'b0;
        #SETTLE;
        check(int_rst === 1'b1, $sformatf("%s: int_rst %b right after RST_N fell", label, int_rst));
        check(bs === 1'b0, $sformatf("%s: bs %b right after RST_N fell", label, bs));
    endtask

    task automatic set_chop_en(input realtime at, input logic value);
        #(at - $realtime);
        chop_en = value;
    endtask

    function automatic realtime rising(input int k);
        return PERIOD / 2 + k * PERIOD;
    endfunction

    initial begin
        #1 rst_n = 1'b0;

        // release 5 ns before the rising edge at 3.5 us, which is the first of the four
        release_reset(rising(3) - 5.0, rising(3 + RELEASE_EDGES - 1), "release before an edge");

        // chopping off and on, in the high and the low half of the clock
        set_chop_en(rising(10) + 200.0, 1'b0);
        set_chop_en(rising(14) + 700.0, 1'b1);
        set_chop_en(rising(17) + 500.0, 1'b0);
        set_chop_en(rising(19) + 0.5, 1'b1);
        set_chop_en(rising(22) + 300.0, 1'b0);
        set_chop_en(rising(22) + 350.0, 1'b1);

        // reset in the high half, released 5 ns after a rising edge
        assert_reset(rising(30) + 300.0, "reset while clk is high");
        release_reset(rising(34) + 5.0, rising(34 + RELEASE_EDGES), "release after an edge");

        // reset in the low half with chopping off, released just before an edge
        set_chop_en(rising(50) + 100.0, 1'b0);
        assert_reset(rising(52) + 650.0, "reset while clk is low");
        set_chop_en(rising(54) + 800.0, 1'b1);
        release_reset(rising(56) - 5.0, rising(56 + RELEASE_EDGES - 1), "second release before an edge");

        // a reset shorter than one clock
        assert_reset(rising(70) + 100.0, "short reset");
        release_reset(rising(70) + 400.0, rising(71 + RELEASE_EDGES - 1), "short reset release");

        #(rising(120) - $realtime);

        // BS checks prove nothing unless Q takes both values
        check(q_ones >= 10 && q_zeros >= 10,
              $sformatf("q was 1 at %0d and 0 at %0d falling edges", q_ones, q_zeros));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
