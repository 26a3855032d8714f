`timescale 1ns / 1ps

// Macro run on the model: pbx_ctrl with pbx_model behind it, bitstream to +bits=PATH
module pbx_model_tb;

    localparam int RESET_CLOCKS = 3;
    localparam int SPARE_CLOCKS = 16;

    logic clk = 0;
    logic rst_n = 0;
    logic chop_en = 0;
    logic [6:0] trim = 7'd64;
    logic q, cmp_clk, chop, int_rst, bs;

    string bits_path;
    int bits_file;
    int edges = 0, released = 0, written = 0;
    real period, high;

    pbx_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .chop_en(chop_en), .q(q),
        .cmp_clk(cmp_clk), .chop(chop), .int_rst(int_rst), .bs(bs)
    );

    pbx_model model (
        .cmp_clk(cmp_clk), .chop(chop), .int_rst(int_rst), .trim(trim), .q(q)
    );

    initial begin
        if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "pbx_model_tb: no +bits=PATH given");
        bits_file = $fopen(bits_path, "w");
        if (bits_file == 0) $fatal(1, "pbx_model_tb: cannot write %0s", bits_path);

        wait (model.loaded);
        chop_en = model.chop_en[0];
        trim = model.code[6:0];
        period = model.clock_period * 1e9;
        high = model.duty * period;

        // reset released between clock edges, as an asynchronous pin would be
        fork
            forever begin
                #(period - high) clk = 1;
                #(high) clk = 0;
            end
        join_none
        #((RESET_CLOCKS + 0.25) * period) rst_n = 1;
    end

    // bits at every rising edge once the integrators have run settle_clocks clocks
    always @(posedge clk) begin
        edges++;
        if (int_rst === 1'b0) begin
            released++;
            if (released > model.settle_clocks) begin
                $fwrite(bits_file, "%b", bs);
                written++;
                if (written == model.clocks) begin
                    $fwrite(bits_file, "\n");
                    $fclose(bits_file);
                    $finish;
                end
            end
        end
        if (edges > RESET_CLOCKS + model.settle_clocks + model.clocks + SPARE_CLOCKS)
            $fatal(1, "pbx_model_tb: %0d bits written after %0d clocks, the integrators left reset late or never",
                   written, edges);
    end

endmodule
