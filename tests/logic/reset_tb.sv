`timescale 1ns / 1ps

module reset_bench;

    logic       ref_clk = 1'b0;
    logic       reset_n = 1'b1;
    logic       meas_clk = 1'b0;
    logic       div_clk = 1'b0;
    logic       reg_write = 1'b0;
    logic [3:0] reg_address = 4'd0;
    logic [7:0] reg_write_data = 8'd0;

    logic [7:0] reg_read_data;
    logic       bias_en, ring_en, pump_en, clr, div_rst, fix4;
    logic [1:0] sel;
    logic [3:0] band;
    logic [5:0] icp;
    logic [2:0] nsel;

    ankiro_ctrl controller (.*);

    // Free-running stand-ins for the ring and divider, so the sequence runs through to lock and standby
    always #10 ref_clk = !ref_clk;
    always #2.857 meas_clk = !meas_clk;    // 8N counts at N = 14
    initial begin
        #3;
        forever #10 div_clk = !div_clk;
    end

    // OUTPUT CHECK
    localparam int WIDTH = 8 + 6 + 2 + 4 + 6 + 3;

    logic [WIDTH-1:0] outputs, ever_unknown;
    logic             checking = 1'b0;
    int               unknown_before_reset = 0;
    int               ring_before_bias = 0;
    int               bias_cycles = 0;

    assign outputs = {reg_read_data, bias_en, ring_en, pump_en, clr, div_rst, fix4, sel, band, icp, nsel};

    function automatic int count_unknown(input logic [WIDTH-1:0] value);
        int total = 0;
        for (int i = 0; i < WIDTH; i++)
            if ($isunknown(value[i]))
                total++;
        return total;
    endfunction

    // every output bit is checked just after each reference edge, and the read port walks every address
    always @(posedge ref_clk) begin
        #1;
        if (checking)
            for (int i = 0; i < WIDTH; i++)
                if ($isunknown(outputs[i]))
                    ever_unknown[i] = 1'b1;
        reg_address = reg_address + 4'd1;
    end

    // L5: ring_en may rise only after bias_en has been high for 1 us
    always @(posedge ref_clk) begin
        #1;
        if (bias_en === 1'b1)
            bias_cycles++;
        else
            bias_cycles = 0;
        if (checking && ring_en === 1'b1 && bias_cycles < 50)
            ring_before_bias++;
    end

    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_write = 1'b1;
        reg_address = address;
        reg_write_data = data;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    initial begin
        ever_unknown = '0;

        // registers start unknown, with the clocks already running
        repeat (5) @(posedge ref_clk);
        #1 unknown_before_reset = count_unknown(outputs);

        @(negedge ref_clk);
        reset_n = 1'b0;
        #1 checking = 1'b1;
        repeat (3) @(posedge ref_clk);
        @(negedge ref_clk);
        reset_n = 1'b1;

        // the sequence starts by itself; a reset in the middle of the band search, then a whole sequence
        write_register(4'h1, 8'd14);
        repeat (200) @(posedge ref_clk);
        @(negedge ref_clk);
        reset_n = 1'b0;
        #5 reset_n = 1'b1;
        write_register(4'h1, 8'd14);
        repeat (1500) @(posedge ref_clk);
        write_register(4'h0, 8'h02);
        repeat (50) @(posedge ref_clk);
        write_register(4'h0, 8'h00);
        repeat (200) @(posedge ref_clk);

        $display("unknown_before_reset = %0d", unknown_before_reset);
        $display("ring_before_bias = %0d", ring_before_bias);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
