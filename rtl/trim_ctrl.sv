// ----------------------------------------------------------------------------
// trim_ctrl.sv   Trim code and gain registers, trim-mode synchroniser
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_req,
    input  logic       trim_we,
    input  logic [4:0] trim_wdata,
    input  logic       gain_we,
    input  logic [1:0] gain_wdata,
    output logic [4:0] trim_code,
    output logic       cal_en,
    output logic [1:0] gain,
    output logic [2:0] gain_en
);

    localparam logic [4:0] RESET_CODE = 5'd10;

    logic reset_meta;
    logic reset_sync_n;
    logic cal_meta;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // cal_req synchroniser
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            cal_meta <= 1'b0;
            cal_en   <= 1'b0;
        end else begin
            cal_meta <= cal_req;
            cal_en   <= cal_meta;
        end
    end

    // code register, written only in trim mode
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            trim_code <= RESET_CODE;
        else if (trim_we && cal_en)
            trim_code <= trim_wdata;
    end

    // gain register and its thermometer enables
    // The enables are loaded on the same edge as the register, so they come
    // straight from flops and never glitch while the analog segments switch.
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            gain    <= 2'd0;
            gain_en <= 3'b000;
        end else if (gain_we) begin
            gain    <= gain_wdata;
            gain_en <= {gain_wdata == 2'd3, gain_wdata >= 2'd2, gain_wdata >= 2'd1};
        end
    end

endmodule
