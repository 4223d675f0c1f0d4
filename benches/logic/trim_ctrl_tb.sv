// ----------------------------------------------------------------------------
// trim_ctrl_tb.sv   trim_ctrl against a cycle model of its behaviour
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module trim_ctrl_tb;

    localparam logic [4:0] RESET_CODE    = 5'd10;
    localparam int         RANDOM_CYCLES = 4000;
    localparam int         EDGE_LIMIT    = 10000;
    localparam int         SHOWN         = 10;
    localparam real        LATE          = 0.1;

    // tone bench timing, ns
    localparam real        CYCLE         = 20.0;
    localparam int         BURST         = 8;
    localparam int         RELEASE_EDGES = 2;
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
    logic       gain_we    = 1'b0;
    logic [1:0] gain_wdata = 2'd0;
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

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    // Reset is released to the registers two rising edges after rst_n
    // rises, and they ignore those two edges. cal_en is cal_req as sampled
    // two active edges ago. Bit 0 of each history is the newest sample.
    logic [4:0] model_code;
    logic [1:0] model_gain;
    logic [1:0] model_history;
    logic [1:0] model_release;
    bit         modelled = 0;

    function automatic logic [2:0] thermometer(input logic [1:0] step);
        return 3'((4'd1 << step) - 4'd1);
    endfunction

    task automatic model_reset();
        model_code    = RESET_CODE;
        model_gain    = 2'd0;
        model_history = 2'b00;
        model_release = 2'b00;
        modelled      = 1;
    endtask

    task automatic model_edge();
        if (!rst_n) begin
            model_reset();
        end else begin
            if (model_release[1]) begin
                if (trim_we && model_history[1])
                    model_code = trim_wdata;
                if (gain_we)
                    model_gain = gain_wdata;
                model_history = {model_history[0], cal_req};
            end
            model_release = {model_release[0], 1'b1};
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
            $display("MISMATCH %t %s, %s: trim_code %0d cal_en %b gain %0d gain_en %b, %s",
                     $realtime, phase, where, trim_code, cal_en, gain, gain_en, wanted);
    endtask

    task automatic compare(input string where);
        if (modelled && (trim_code !== model_code || cal_en !== model_history[1] ||
                         gain !== model_gain || gain_en !== thermometer(model_gain)))
            report(where, $sformatf("model trim_code %0d cal_en %b gain %0d gain_en %b",
                                    model_code, model_history[1], model_gain,
                                    thermometer(model_gain)));
    endtask

    task automatic expect_code(input string where, input logic [4:0] code);
        if (trim_code !== code)
            report(where, $sformatf("expected trim_code %0d", code));
    endtask

    task automatic expect_enable(input string where, input logic level);
        if (cal_en !== level)
            report(where, $sformatf("expected cal_en %b", level));
    endtask

    task automatic expect_gain(input string where, input logic [1:0] step);
        if (gain !== step || gain_en !== thermometer(step))
            report(where, $sformatf("expected gain %0d gain_en %b", step, thermometer(step)));
    endtask

    task automatic clock_edge();
        edges++;
        if (edges > EDGE_LIMIT)
            $fatal(1, "more than %0d clock edges", EDGE_LIMIT);
        model_edge();
        clk = 1'b1;
    endtask

    // called 1 ns ahead of the edge, with the clock low
    task automatic rise();
        compare("before rising edge");
        #1 clock_edge();
    endtask

    // ------------------------------------------------------------------------
    // Free-running clock
    // ------------------------------------------------------------------------
    // One 20 ns cycle from a falling edge: reset changes at 2 ns, the other
    // ports at 5 ns, and the clock rises at 10 ns.
    task automatic cycle(input logic reset_n, input logic request, input logic write,
                         input logic [4:0] data, input logic gain_write,
                         input logic [1:0] gain_data);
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
        gain_we    = gain_write;
        gain_wdata = gain_data;

        #4 rise();
        #(CYCLE / 2) clk = 1'b0;
    endtask

    task automatic cycles(input int count, input logic request);
        repeat (count)
            cycle(1'b1, request, 1'b0, 5'd0, 1'b0, 2'd0);
    endtask

    // The same cycle with rst_n released LATE ns ahead of the edge, inside
    // the window where a register without the synchroniser could take the
    // write in some of its bits and stay in reset in the others.
    task automatic late_release(input logic gain_write, input logic [1:0] gain_data);
        #5;
        cal_req    = 1'b0;
        trim_we    = 1'b0;
        trim_wdata = 5'd0;
        gain_we    = gain_write;
        gain_wdata = gain_data;

        #4 compare("before late release");
        #(1.0 - LATE) rst_n = 1'b1;
        #(LATE) clock_edge();
        #(CYCLE / 2) clk = 1'b0;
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

    task automatic burst_clock(input realtime start, input int count);
        for (int k = 0; k < count; k++) begin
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
            burst_clock(start, BURST);
            #(PORT_AT) cal_req = level;
        join
        burst_end(start);
    endtask

    task automatic write(input logic [4:0] code);
        realtime start;
        start = cursor;
        #(start - $realtime);
        fork
            burst_clock(start, BURST);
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

        // synchroniser release
        burst_clock($realtime, RELEASE_EDGES);
        #20;
        expect_code("after reset", RESET_CODE);
        expect_enable("after reset", 1'b0);
        expect_gain("after reset", 2'd0);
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
        expect_gain("tone window", 2'd0);
    endtask

    task automatic directed();
        phase = "gain writes outside trim mode";
        cycle(1'b1, 1'b0, 1'b0, 5'd0, 1'b1, 2'd2);
        expect_gain("step 2 written", 2'd2);
        cycle(1'b1, 1'b0, 1'b0, 5'd0, 1'b0, 2'd1);
        expect_gain("data without gain_we", 2'd2);
        cycle(1'b1, 1'b0, 1'b0, 5'd0, 1'b1, 2'd3);
        expect_gain("step 3 written", 2'd3);
        cycle(1'b1, 1'b0, 1'b0, 5'd0, 1'b1, 2'd1);
        expect_gain("step 1 written", 2'd1);
        cycle(1'b1, 1'b0, 1'b0, 5'd0, 1'b1, 2'd0);
        expect_gain("step 0 written", 2'd0);
        expect_code("gain writes outside trim mode", KEPT);

        phase = "early writes";
        cycle(1'b1, 1'b1, 1'b1, 5'd3, 1'b0, 2'd0);
        expect_code("first edge after cal_req", KEPT);
        cycle(1'b1, 1'b1, 1'b1, 5'd4, 1'b1, 2'd1);
        expect_code("second edge after cal_req", KEPT);
        expect_enable("second edge after cal_req", 1'b1);
        expect_gain("gain write as cal_en rises", 2'd1);

        phase = "code and gain written together";
        cycle(1'b1, 1'b1, 1'b1, 5'd5, 1'b1, 2'd2);
        expect_code("first write in trim mode", 5'd5);
        expect_gain("first write in trim mode", 2'd2);
        cycle(1'b1, 1'b1, 1'b0, 5'd6, 1'b1, 2'd3);
        expect_code("gain write in trim mode", 5'd5);
        expect_gain("gain write in trim mode", 2'd3);

        phase = "cal_req falling during a write";
        cycle(1'b1, 1'b0, 1'b1, 5'd20, 1'b0, 2'd0);
        expect_code("first edge after cal_req fell", 5'd20);
        cycle(1'b1, 1'b0, 1'b1, 5'd21, 1'b0, 2'd0);
        expect_code("edge where cal_en falls", 5'd21);
        expect_enable("edge where cal_en falls", 1'b0);
        cycle(1'b1, 1'b0, 1'b1, 5'd22, 1'b0, 2'd0);
        expect_code("edge after cal_en fell", 5'd21);
        expect_gain("cal_req falling during a write", 2'd3);

        phase = "writes outside trim mode";
        for (int code = 0; code < 32; code += 7)
            cycle(1'b1, 1'b0, 1'b1, code[4:0], 1'b1, code[2:1]);
        expect_code("writes outside trim mode", 5'd21);
        expect_gain("writes outside trim mode", 2'd2);

        phase = "reset during a trim";
        cycles(2, 1'b1);
        cycle(1'b1, 1'b1, 1'b1, 5'd25, 1'b1, 2'd3);
        expect_code("write before reset", 5'd25);
        expect_gain("write before reset", 2'd3);
        cycle(1'b0, 1'b1, 1'b1, 5'd26, 1'b1, 2'd1);
        expect_code("reset asserted", RESET_CODE);
        expect_enable("reset asserted", 1'b0);
        expect_gain("reset asserted", 2'd0);
        cycle(1'b0, 1'b1, 1'b1, 5'd27, 1'b1, 2'd1);
        cycle(1'b1, 1'b1, 1'b1, 5'd28, 1'b1, 2'd3);
        expect_code("reset released", RESET_CODE);
        expect_gain("reset released", 2'd0);
        cycle(1'b1, 1'b1, 1'b1, 5'd29, 1'b1, 2'd3);
        expect_gain("second edge after release", 2'd0);
        expect_enable("second edge after release", 1'b0);
        cycle(1'b1, 1'b1, 1'b1, 5'd30, 1'b1, 2'd2);
        expect_code("third edge after release", RESET_CODE);
        expect_gain("third edge after release", 2'd2);
        expect_enable("third edge after release", 1'b0);
        cycle(1'b1, 1'b1, 1'b1, 5'd31, 1'b0, 2'd0);
        expect_code("fourth edge after release", RESET_CODE);
        expect_enable("fourth edge after release", 1'b1);
        cycle(1'b1, 1'b1, 1'b1, 5'd14, 1'b0, 2'd0);
        cycle(1'b1, 1'b1, 1'b0, 5'd0, 1'b0, 2'd0);
        cycles(3, 1'b0);
        expect_code("trim after reset", 5'd14);
        expect_enable("trim after reset", 1'b0);
        expect_gain("trim after reset", 2'd2);

        // The gain must come out whole, still 0 for the two edges that
        // release the synchroniser and 3 from the third. A first stage that
        // misses the late release in silicon delays the write by one edge.
        phase = "gain write as rst_n is released";
        cycle(1'b1, 1'b0, 1'b0, 5'd0, 1'b1, 2'd1);
        cycle(1'b0, 1'b0, 1'b0, 5'd0, 1'b1, 2'd3);
        expect_gain("reset asserted", 2'd0);
        late_release(1'b1, 2'd3);
        expect_gain("edge just after release", 2'd0);
        cycle(1'b1, 1'b0, 1'b0, 5'd0, 1'b1, 2'd3);
        expect_gain("second edge after release", 2'd0);
        cycle(1'b1, 1'b0, 1'b0, 5'd0, 1'b1, 2'd3);
        expect_gain("third edge after release", 2'd3);
        expect_code("third edge after release", RESET_CODE);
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
            cycle(held == 0, request, $random(seed) & 1, $random(seed), $random(seed) & 1,
                  $random(seed));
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
