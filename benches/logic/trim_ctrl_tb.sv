// ----------------------------------------------------------------------------
// trim_ctrl_tb.sv   trim_ctrl against a cycle model of its behaviour
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module trim_ctrl_tb;

    localparam logic [4:0] RESET_CODE    = 5'd10;
    localparam int         RANDOM_CYCLES = 4000;
    localparam int         EDGE_LIMIT    = 10000;
    localparam int         SHOWN         = 10;

    // tone bench timing, ns
    localparam real        CYCLE         = 20.0;
    localparam int         BURST         = 8;
    localparam real        DATA_AT       = 2.0;
    localparam real        PORT_AT       = 25.0;
    localparam real        SETTLE        = 5000.0;
    localparam real        WINDOW        = 2500.0;
    localparam real        STEP          = 2.0;

    // search of model/kirq/trim.py for a filter that keeps code 11
    localparam logic [4:0] KEPT          = 5'd11;
    logic [4:0] probes [5] = '{5'd16, 5'd8, 5'd12, 5'd10, 5'd11};

    logic       clk        = 1'b0;
    logic       rst_n      = 1'b1;
    logic       cal_req    = 1'b0;
    logic       trim_we    = 1'b0;
    logic [4:0] trim_wdata = 5'd0;
    logic [4:0] trim_code;
    logic       cal_en;

    trim_ctrl dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .cal_req    (cal_req),
        .trim_we    (trim_we),
        .trim_wdata (trim_wdata),
        .trim_code  (trim_code),
        .cal_en     (cal_en)
    );

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    // cal_en is cal_req as sampled two rising edges ago, and low for two
    // edges after reset. Bit 0 of the history is the newest sample.
    logic [4:0] model_code;
    logic [1:0] model_history;
    bit         modelled = 0;

    task automatic model_reset();
        model_code    = RESET_CODE;
        model_history = 2'b00;
        modelled      = 1;
    endtask

    task automatic model_edge();
        if (!rst_n) begin
            model_reset();
        end else begin
            if (trim_we && model_history[1])
                model_code = trim_wdata;
            model_history = {model_history[0], cal_req};
        end
    endtask

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int    mismatches = 0;
    int    edges      = 0;
    string phase      = "start";

    task automatic report(input string where, input string wanted);
        mismatches++;
        if (mismatches <= SHOWN)
            $display("MISMATCH %t %s, %s: trim_code %0d cal_en %b, %s", $realtime, phase,
                     where, trim_code, cal_en, wanted);
    endtask

    task automatic compare(input string where);
        if (modelled && (trim_code !== model_code || cal_en !== model_history[1]))
            report(where, $sformatf("model trim_code %0d cal_en %b", model_code,
                                    model_history[1]));
    endtask

    task automatic expect_code(input string where, input logic [4:0] code);
        if (trim_code !== code)
            report(where, $sformatf("expected trim_code %0d", code));
    endtask

    task automatic expect_enable(input string where, input logic level);
        if (cal_en !== level)
            report(where, $sformatf("expected cal_en %b", level));
    endtask

    // called 1 ns ahead of the edge, with the clock low
    task automatic rise();
        compare("before rising edge");
        #1;
        edges++;
        if (edges > EDGE_LIMIT)
            $fatal(1, "more than %0d clock edges", EDGE_LIMIT);
        model_edge();
        clk = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Free-running clock
    // ------------------------------------------------------------------------
    // One 20 ns cycle from a falling edge: reset changes at 2 ns, the other
    // ports at 5 ns, and the clock rises at 10 ns.
    task automatic cycle(input logic reset_n, input logic request, input logic write,
                         input logic [4:0] data);
        #2;
        if (reset_n !== rst_n) begin
            rst_n = reset_n;
            if (!reset_n)
                model_reset();
            #1 compare(reset_n ? "reset released" : "reset asserted");
        end else begin
            #1;
        end

        #2;
        cal_req    = request;
        trim_we    = write;
        trim_wdata = data;

        #4 rise();
        #(CYCLE / 2) clk = 1'b0;
    endtask

    task automatic cycles(input int count, input logic request);
        repeat (count)
            cycle(1'b1, request, 1'b0, 5'd0);
    endtask

    // ------------------------------------------------------------------------
    // Tone bench bursts
    // ------------------------------------------------------------------------
    // Every port ramps for 1 ns and crosses its threshold halfway, so the
    // nominal times of benches/tone.py keep their order here.
    realtime cursor;

    task automatic advance();
        cursor = $ceil($realtime / (CYCLE / 2) + 1e-6) * (CYCLE / 2);
    endtask

    task automatic burst_clock(input realtime start);
        for (int k = 0; k < BURST; k++) begin
            #(start + CYCLE / 2 + k * CYCLE - 1.0 - $realtime) rise();
            #(CYCLE / 2) clk = 1'b0;
        end
    endtask

    task automatic burst_end(input realtime start);
        #(start + BURST * CYCLE + CYCLE / 2 - $realtime);
        advance();
    endtask

    task automatic request(input logic level);
        realtime start;
        start = cursor;
        #(start - $realtime);
        fork
            burst_clock(start);
            #(PORT_AT) cal_req = level;
        join
        burst_end(start);
    endtask

    task automatic write(input logic [4:0] code);
        realtime start;
        start = cursor;
        #(start - $realtime);
        fork
            burst_clock(start);
            #(DATA_AT) trim_wdata = code;
            begin
                #(PORT_AT) trim_we = 1'b1;
                #(CYCLE) trim_we = 1'b0;
            end
        join
        burst_end(start);
    endtask

    // the clock stands still while the filter settles and is measured
    task automatic window();
        #(cursor + SETTLE + WINDOW + STEP - $realtime);
        advance();
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------
    task automatic startup();
        phase = "start-up";
        #10 rst_n = 1'b0;
        model_reset();
        #1 compare("reset");
        #49 rst_n = 1'b1;
        #20;
        expect_code("after reset", RESET_CODE);
        expect_enable("after reset", 1'b0);
        advance();

        request(1'b1);
        expect_enable("cal_req raised", 1'b1);
        foreach (probes[i]) begin
            write(probes[i]);
            expect_code("probe read-back", probes[i]);
            window();
        end

        write(KEPT);
        expect_code("final read-back", KEPT);
        expect_enable("final read-back", 1'b1);
        request(1'b0);
        expect_enable("cal_req dropped", 1'b0);
        expect_code("cal_req dropped", KEPT);

        window();
        expect_code("tone window", KEPT);
        expect_enable("tone window", 1'b0);
    endtask

    task automatic directed();
        phase = "early writes";
        cycle(1'b1, 1'b1, 1'b1, 5'd3);
        expect_code("first edge after cal_req", KEPT);
        cycle(1'b1, 1'b1, 1'b1, 5'd4);
        expect_code("second edge after cal_req", KEPT);
        expect_enable("second edge after cal_req", 1'b1);
        cycle(1'b1, 1'b1, 1'b1, 5'd5);
        expect_code("first write in trim mode", 5'd5);

        phase = "cal_req falling during a write";
        cycle(1'b1, 1'b0, 1'b1, 5'd20);
        expect_code("first edge after cal_req fell", 5'd20);
        cycle(1'b1, 1'b0, 1'b1, 5'd21);
        expect_code("edge where cal_en falls", 5'd21);
        expect_enable("edge where cal_en falls", 1'b0);
        cycle(1'b1, 1'b0, 1'b1, 5'd22);
        expect_code("edge after cal_en fell", 5'd21);

        phase = "writes outside trim mode";
        for (int code = 0; code < 32; code += 7)
            cycle(1'b1, 1'b0, 1'b1, code[4:0]);
        expect_code("writes outside trim mode", 5'd21);

        phase = "reset during a trim";
        cycles(2, 1'b1);
        cycle(1'b1, 1'b1, 1'b1, 5'd25);
        expect_code("write before reset", 5'd25);
        cycle(1'b0, 1'b1, 1'b1, 5'd26);
        expect_code("reset asserted", RESET_CODE);
        expect_enable("reset asserted", 1'b0);
        cycle(1'b0, 1'b1, 1'b1, 5'd27);
        cycle(1'b1, 1'b1, 1'b1, 5'd28);
        expect_code("reset released", RESET_CODE);
        cycle(1'b1, 1'b1, 1'b1, 5'd29);
        expect_code("second edge after release", RESET_CODE);
        expect_enable("second edge after release", 1'b1);
        cycle(1'b1, 1'b1, 1'b1, 5'd14);
        cycle(1'b1, 1'b1, 1'b0, 5'd0);
        cycles(3, 1'b0);
        expect_code("trim after reset", 5'd14);
        expect_enable("trim after reset", 1'b0);
    endtask

    // The seed is static because Icarus 13 corrupts the other arguments of a
    // task call, or crashes, when $random updates an automatic seed.
    integer seed = 7;

    task automatic random_cycles();
        int   held = 0;
        logic request;

        // resets of 1 to 4 cycles, cal_req held for 16 cycles on average
        phase = "random";
        repeat (RANDOM_CYCLES) begin
            if (held > 0)
                held--;
            else if (($random(seed) & 255) == 0)
                held = 1 + ($random(seed) & 3);
            request = (($random(seed) & 15) == 0) ? !cal_req : cal_req;
            cycle(held == 0, request, $random(seed) & 1, $random(seed));
        end
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        startup();
        directed();
        random_cycles();

        #5 compare("end");
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
