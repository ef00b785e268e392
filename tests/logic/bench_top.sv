`timescale 1ns / 1fs

module logic_bench_top (
    input  logic       ref_clk,
    input  logic       reset_n,
    input  logic       meas_clk,
    input  logic       div_clk,
    input  logic       reg_write,
    input  logic [3:0] reg_address,
    input  logic [7:0] reg_write_data,
    output logic [7:0] reg_read_data,
    output logic       bias_en,
    output logic       ring_en,
    output logic       pump_en,
    output logic       clr,
    output logic       div_rst,
    output logic       fix4,
    output logic [1:0] sel,
    output logic [3:0] band,
    output logic [5:0] icp,
    output logic [2:0] nsel
);

    ankiro_ctrl controller (.*);

endmodule
