// Tracker bench around a behavioural ring stand-in
`timescale 1ns/1ps

module tracker_tb;

    localparam int  LOCK_LIMIT   = 64;
    localparam int  HOLD_CYCLES  = 256;
    localparam real REFERENCE_PS = 40000.0;
    localparam real SLIDE_SPAN_PS = REFERENCE_PS / 8.0;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic       early   = 1'b0;
    logic       freeze  = 1'b0;
    logic [7:0] code;
    logic       inj_en;
    logic       hold;
    logic [1:0] tap_sel;
    logic       lock;

    freq_tracker dut (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .early   (early),
        .freeze  (freeze),
        .code    (code),
        .inj_en  (inj_en),
        .hold    (hold),
        .tap_sel (tap_sel),
        .lock    (lock)
    );

    always #20 ref_clk = ~ref_clk;

    // Model the ring, divider and comparator with a behavioural stand-in
    // This is a plain period model, not the real-number model of the ring. The ring frequency
    // rises linearly with the code, and its eighth divided edge is compared with the sampling tap.
    real        target_code       = 128.0;
    real        gain_per_code     = 0.003;
    real        tap_step_ps       = 150.0;
    real        search_bias_ps    = 0.0;
    real        divider_offset_ps = 0.0;
    logic [7:0] code_at_rise      = 8'd128;

    // Decision streams that no locked ring gives
    typedef enum {RING, SLIDE, CONTRADICT, RANDOM} stream_t;
    stream_t    stream        = RING;
    real        slide_ps      = 0.0;
    real        slide_phase   = 0.0;
    int         stream_seed   = 1;

    function automatic real ring_period_ps(input logic [7:0] value);
        return REFERENCE_PS / 8.0 / (1.0 + gain_per_code * (real'(value) - target_code));
    endfunction

    // Find the eighth ring edge after a reference edge, with the code moving at the falling edge
    function automatic real eighth_edge_ps(input logic [7:0] first, input logic [7:0] second);
        real cycles;
        cycles = REFERENCE_PS / 2.0 / ring_period_ps(first);
        if (cycles >= 8.0)
            return 8.0 * ring_period_ps(first);
        return REFERENCE_PS / 2.0 + (8.0 - cycles) * ring_period_ps(second);
    endfunction

    // Decide early or late at each rising edge
    // Hold clears the divider, so a cycle that ends with hold high gives late and ends any slip.
    always @(posedge ref_clk) begin : comparator
        real edge_ps;
        real sample_ps;
        sample_ps = (tap_sel == 2'b00 ? -tap_step_ps : tap_sel == 2'b10 ? tap_step_ps : 0.0);
        if (stream == SLIDE) begin
            // Wrap the flag's offset from the sampling instant within one ring period
            // A wider wrap would cross the taps only once in a hundred cycles and test little.
            slide_phase = slide_phase + slide_ps;
            if (slide_phase >= SLIDE_SPAN_PS / 2.0)
                slide_phase = slide_phase - SLIDE_SPAN_PS;
            if (slide_phase < -SLIDE_SPAN_PS / 2.0)
                slide_phase = slide_phase + SLIDE_SPAN_PS;
            early <= #2 (slide_phase < sample_ps);
        end else if (stream == CONTRADICT) begin
            early <= #2 (tap_sel != 2'b10);
        end else if (stream == RANDOM) begin
            early <= #2 1'($random(stream_seed));
        end else if (hold) begin
            divider_offset_ps = 0.0;
            early <= #2 1'b0;
        end else begin
            edge_ps   = eighth_edge_ps(code_at_rise, code) + divider_offset_ps + (inj_en ? 0.0 : search_bias_ps);
            sample_ps = REFERENCE_PS + (tap_sel == 2'b00 ? -tap_step_ps : tap_sel == 2'b10 ? tap_step_ps : 0.0);
            early <= #2 (edge_ps < sample_ps);
        end
        code_at_rise = code;
    end

    // Count cycles from reset release
    int cycle = 0;
    always @(posedge ref_clk)
        if (rst_n)
            cycle++;

    // Note tracking starts, which give the search result
    // Tracking starts where hold drops and inj_en stays high through the next falling edge.
    logic       hold_before   = 1'b0;
    logic       inj_en_before = 1'b0;
    int         searches      = 0;
    int         track_start   = 0;
    logic [7:0] search_result = 8'd0;
    always @(negedge ref_clk) begin
        #1;
        if (rst_n && hold_before && inj_en_before && !hold && inj_en) begin
            searches++;
            track_start   = cycle;
            search_result = code + 8'd1;
        end
        hold_before   = hold;
        inj_en_before = inj_en;
    end

    int failures = 0;
    int checks   = 0;

    task automatic check(input bit good, input string what);
        checks++;
        if (!good)
            failures++;
        $display("  %s %s", good ? "ok  " : "FAIL", what);
    endtask

    function automatic int nearest(input real value);
        return $rtoi(value + 0.5);
    endfunction

    function automatic int distance(input int first, input int second);
        return first > second ? first - second : second - first;
    endfunction

    // Reset the tracker and the stand-in
    task automatic restart(input real target, input real bias);
        rst_n             = 1'b0;
        freeze            = 1'b0;
        target_code       = target;
        search_bias_ps    = bias;
        divider_offset_ps = 0.0;
        repeat (3) @(negedge ref_clk);
        #1;
        check(code == 8'd128 && hold && !inj_en && tap_sel == 2'b01 && !lock, "outputs hold their reset values");
        @(posedge ref_clk);
        #10;
        searches = 0;
        cycle    = 0;
        rst_n    = 1'b1;
    endtask

    // Wait for lock and return the cycle count, or -1
    task automatic wait_lock(input int limit, output int cycles);
        int start;
        start = cycle;
        while (!lock && cycle - start < limit)
            @(posedge ref_clk);
        cycles = lock ? cycle - start : -1;
    endtask

    // Watch the code while locked
    task automatic hold_check(input int target);
        int low, high;
        bit dropped;
        low     = code;
        high    = code;
        dropped = 1'b0;
        repeat (HOLD_CYCLES) begin
            @(negedge ref_clk);
            #1;
            low     = code < low ? code : low;
            high    = code > high ? code : high;
            dropped = dropped || !lock;
        end
        check(!dropped, $sformatf("lock stays high for %0d cycles", HOLD_CYCLES));
        check(high - low <= 1, $sformatf("code stays within %0d..%0d after lock", low, high));
        check(distance(code, target) <= 1, $sformatf("code %0d is within one of the target %0d", code, target));
    endtask

    // Search, lock and hold at one target
    task automatic lock_at(input string name, input real target, input real bias, input bit fast_search);
        int cycles;
        $display("scenario %s: target code %.2f, search bias %.0f ps", name, target, bias);
        restart(target, bias);
        wait_lock(200, cycles);
        $display("  search result %0d, lock after %0d cycles", search_result, cycles);
        check(searches == 1, "one search ran");
        if (fast_search)
            check(search_result > target, "the search result is fast, as the bias intends");
        else
            check(distance(search_result, nearest(target)) <= 1, "search result is within one code of the target");
        check(cycles >= 0 && cycles <= LOCK_LIMIT, $sformatf("lock by cycle %0d", LOCK_LIMIT));
        check(cycles - track_start >= 16, "lock waits for two kept windows after the search");
        hold_check(nearest(target));
    endtask

    // Lock on an exact search, where tracking starts between the taps
    task automatic exact_lock();
        int cycles;
        $display("scenario exact search: target code 128.10");
        stream = RING;
        restart(128.1, 0.0);
        wait_lock(200, cycles);
        $display("  search result %0d, lock after %0d cycles", search_result, cycles);
        check(cycles == 38, "lock rises at cycle 38");
        hold_check(128);
    endtask

    // Slip the divider by one ring cycle and expect a new search and lock
    // A slip some cycles into a window mixes that window's decisions, as on the transistors.
    task automatic slip(input string name, input real direction, input int into_window);
        int start, dropped_after, cycles, relock_limit;
        $display("scenario %s: divider slips by %0.0f ring cycle, %0d cycles into a window",
                 name, direction, into_window);
        repeat (into_window)
            @(posedge ref_clk);
        start = cycle;
        divider_offset_ps = direction * ring_period_ps(code);
        while (lock && cycle - start < 64)
            @(posedge ref_clk);
        dropped_after = cycle - start;
        check(!lock, $sformatf("lock drops %0d cycles after the slip", dropped_after));

        // Allow a mixed first window three more windows, which tell a slip from a drift
        relock_limit = into_window == 0 ? LOCK_LIMIT : LOCK_LIMIT + 24;
        wait_lock(relock_limit, cycles);
        $display("  search result %0d, lock again after %0d cycles", search_result, cycles);
        check(searches == 2, "the search ran again");
        check(cycles >= 0, $sformatf("lock returns within %0d cycles", relock_limit));
        hold_check(nearest(target_code));
    endtask

    // Freeze the code while the ring drifts, then let it follow
    task automatic frozen_drift(input real drift);
        int frozen_code, start;
        bit moved;
        $display("scenario freeze: ring drifts by %0.0f codes while frozen", drift);
        frozen_code = code;
        freeze      = 1'b1;
        target_code = target_code + drift;
        moved       = 1'b0;
        repeat (80) begin
            @(negedge ref_clk);
            #1;
            moved = moved || code != frozen_code;
        end
        check(!moved, $sformatf("code stays at %0d for 80 cycles while frozen", frozen_code));
        freeze = 1'b0;
        start  = cycle;
        while (!(lock && distance(code, nearest(target_code)) <= 1) && cycle - start < 160)
            @(posedge ref_clk);
        $display("  code %0d, lock %b, %0d cycles after release", code, lock, cycle - start);
        check(lock && distance(code, nearest(target_code)) <= 1,
              $sformatf("code follows to %0d and locks after release", code));
    endtask

    // Feed a stream for a while and expect lock to stay low
    task automatic never_lock(input string name, input stream_t kind, input real slide, input int cycles);
        int start;
        bit raised;
        $display("scenario %s", name);
        stream      = kind;
        slide_ps    = slide;
        slide_phase = -0.37 * SLIDE_SPAN_PS;
        stream_seed = 20261;
        restart(128.4, 0.0);
        start  = cycle;
        raised = 1'b0;
        while (cycle - start < cycles) begin
            @(negedge ref_clk);
            #1;
            raised = raised || lock;
        end
        $display("  code %0d after %0d cycles", code, cycles);
        check(!raised, $sformatf("lock stays low for %0d cycles", cycles));
        stream = RING;
    endtask

    // Run the ring out of the code range and expect a saturated code without lock
    task automatic saturate(input string name, input real target, input logic [7:0] end_code);
        int start;
        bit raised;
        $display("scenario %s: target code %.1f", name, target);
        stream = RING;
        restart(target, 0.0);
        start  = cycle;
        raised = 1'b0;
        while (cycle - start < 300) begin
            @(negedge ref_clk);
            #1;
            raised = raised || lock;
        end
        check(code == end_code, $sformatf("code %0d sits at the end of the range", code));
        check(!raised, "lock stays low on the saturated code");
    endtask

    // Break a locked ring's decisions and expect lock to fall within a window
    task automatic break_lock(input string name, input stream_t kind);
        int start;
        lock_at(name, 128.4, 0.0, 1'b0);
        $display("scenario %s: decisions turn inconsistent after lock", name);
        stream_seed = 77;
        stream      = kind;
        start       = cycle;
        while (lock && cycle - start < 40)
            @(posedge ref_clk);
        check(!lock, $sformatf("lock falls %0d cycles after the stream changes", cycle - start));
        stream = RING;
    endtask

    initial begin : bench
        // Stop a runaway bench
        fork
            begin
                #600us;
                $display("  FAIL the bench ran past its time limit");
                $display("failures = %0d", failures + 1);
                $finish;
            end
        join_none

        // Lock across the code range
        lock_at("centre", 128.4, 0.0, 1'b0);
        exact_lock();
        lock_at("low end", 20.3, 0.0, 1'b0);
        lock_at("high end", 235.6, 0.0, 1'b0);
        lock_at("fast search", 100.5, 300.0, 1'b1);

        // Slip one ring cycle each way
        lock_at("slip early", 150.2, 0.0, 1'b0);
        slip("slip early", -1.0, 0);
        lock_at("slip late", 90.7, 0.0, 1'b0);
        slip("slip late", 1.0, 0);
        lock_at("slip early in a window", 170.3, 0.0, 1'b0);
        slip("slip early in a window", -1.0, 4);
        lock_at("slip late in a window", 70.6, 0.0, 1'b0);
        slip("slip late in a window", 1.0, 3);

        // Drift while frozen
        lock_at("freeze", 60.4, 0.0, 1'b0);
        frozen_drift(5.0);

        // Streams that must never raise lock
        never_lock("slide -400 ps", SLIDE, -400.0, 400);
        never_lock("slide +400 ps", SLIDE, 400.0, 400);
        never_lock("slide -625 ps", SLIDE, -625.0, 400);
        never_lock("slide +625 ps", SLIDE, 625.0, 400);
        never_lock("slide -1000 ps", SLIDE, -1000.0, 400);
        never_lock("slide +1000 ps", SLIDE, 1000.0, 400);
        never_lock("contradictory taps", CONTRADICT, 0.0, 400);
        never_lock("random decisions", RANDOM, 0.0, 1000);
        saturate("saturated at code 0", -40.0, 8'd0);
        saturate("saturated at code 255", 300.0, 8'd255);

        // Lose lock when the decisions stop agreeing
        break_lock("contradictory after lock", CONTRADICT);
        break_lock("random after lock", RANDOM);

        $display("tracker bench: %0d passed, %0d failed", checks - failures, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
