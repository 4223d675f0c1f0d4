// ----------------------------------------------------------------------------
// trim_ctrl_reset_tb.sv   trim_ctrl outputs known from reset onwards
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module trim_ctrl_reset_tb;

    localparam int  CYCLES = 16;
    localparam real CYCLE  = 20.0;

    // every input starts unknown
    logic       clk;
    logic       rst_n;
    logic       cal_req;
    logic       trim_we;
    logic [4:0] trim_wdata;
    logic       gain_we;
    logic [1:0] gain_wdata;
    logic [4:0] trim_code;
    logic       cal_en;
    logic [1:0] gain;
    logic [2:0] gain_en;

    trim_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .cal_req    (cal_req),
        .trim_we    (trim_we),
        .trim_wdata (trim_wdata),
        .gain_we    (gain_we),
        .gain_wdata (gain_wdata),
        .trim_code  (trim_code),
        .cal_en     (cal_en),
        .gain       (gain),
        .gain_en    (gain_en)
    );

    int     unknown_outputs = 0;
    integer seed            = 11;

    task automatic count_unknown(input string where);
        int found = 0;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if ($isunknown(trim_code[bit_index]))
                found++;
        for (int bit_index = 0; bit_index < 2; bit_index++)
            if ($isunknown(gain[bit_index]))
                found++;
        for (int bit_index = 0; bit_index < 3; bit_index++)
            if ($isunknown(gain_en[bit_index]))
                found++;
        if ($isunknown(cal_en))
            found++;
        if (found > 0)
            $display("UNKNOWN %t %s: trim_code %b cal_en %b gain %b gain_en %b", $realtime,
                     where, trim_code, cal_en, gain, gain_en);
        unknown_outputs += found;
    endtask

    task automatic drive();
        cal_req    = ($random(seed) & 3) != 0;
        trim_we    = $random(seed) & 1;
        trim_wdata = $random(seed);
        gain_we    = $random(seed) & 1;
        gain_wdata = $random(seed);
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        #5 rst_n = 1'b0;
        #1 count_unknown("reset asserted");

        // clock edges with reset held and the data still unknown
        #4 clk = 1'b0;
        repeat (2) begin
            #(CYCLE / 2) clk = 1'b1;
            #1 count_unknown("clock edge in reset");
            #(CYCLE / 2 - 1) clk = 1'b0;
        end

        drive();
        #5 rst_n = 1'b1;
        #1 count_unknown("reset released");

        repeat (CYCLES) begin
            #4 clk = 1'b1;
            #1 count_unknown("after release");
            #5 drive();
            #5 clk = 1'b0;
            #5;
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
