`timescale 1ns/10ps

module pclk8_seq_tb;

    localparam real PERIOD = 25.0;
    localparam int  COUNTS = 32;
    localparam int  PRECHARGE_CYCLES = 76;
    localparam int  WAKE_TO_PRESET_END = 80;  // cycles from the wake pin
    localparam int  SLEEP_BOUND = 40;         // clock edges after wake falls, then clk may be held
    localparam int  HOLD_CYCLES = 20;

    localparam int SLEEP     = 0;
    localparam int PRECHARGE = 1;
    localparam int CYCLE     = 2;

    localparam logic [12:0] ASLEEP = 13'b1_0000_0000_0_0_11;  // en1..en9 pre ready phase1 phase0

    // closed switch for each count (1 is S1, 2 to 8 are T1 to T7, 9 is S9)
    function automatic int schedule(input int count);
        if (count <= 6) return count + 2;
        if (count <= 15) return 9;
        if (count <= 22) return 24 - count;
        return 1;
    endfunction

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic wake = 1'b0;
    logic en1, en2, en3, en4, en5, en6, en7, en8, en9, pre, ready, phase1, phase0;

    pclk8_seq dut (
        .clk(clk), .rst_n(rst_n), .wake(wake),
        .en1(en1), .en2(en2), .en3(en3), .en4(en4), .en5(en5),
        .en6(en6), .en7(en7), .en8(en8), .en9(en9),
        .pre(pre), .ready(ready), .phase1(phase1), .phase0(phase0)
    );

    // The clock can be held low, as the system does in a power-down.
    bit clock_on = 1;
    always #(PERIOD / 2) clk = clock_on && !clk;

    int failures = 0;
    int checks = 0;
    int messages = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (messages < 40) $display("FAIL at %0t ns: %s", $time, what);
            messages++;
        end
    endtask

    // REFERENCE MODEL
    // Cycle model of the sequencer, updated on the same clock and reset as the design.
    bit [1:0] model_reset;  // release synchroniser, [1] is the synchronised level
    bit [1:0] model_wake;
    int       model_state = SLEEP;
    int       model_count = 0;
    int       model_timer = 0;
    bit       model_stop = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_reset = 2'b00;
            model_wake  = 2'b00;
            model_state = SLEEP;
            model_count = 0;
            model_timer = 0;
            model_stop  = 0;
        end else if (!model_reset[1]) begin
            model_reset = {model_reset[0], 1'b1};
        end else begin
            bit synced;
            synced = model_wake[1];
            model_wake = {model_wake[0], wake};
            case (model_state)
                SLEEP:
                    if (synced) begin
                        model_state = PRECHARGE;
                        model_timer = 0;
                    end
                PRECHARGE:
                    if (!synced) model_state = SLEEP;
                    else if (model_timer == PRECHARGE_CYCLES) begin  // one gap cycle with pre low
                        model_state = CYCLE;
                        model_count = 0;
                        model_stop  = 0;
                    end else model_timer++;
                CYCLE: begin
                    if (!synced) model_stop = 1;
                    if (model_count == COUNTS - 1 && model_stop) model_state = SLEEP;
                    model_count = (model_count + 1) % COUNTS;
                end
            endcase
        end
    end

    function automatic logic [12:0] expected_outputs();
        logic [12:0] value;
        if (model_state == CYCLE) begin
            value = 13'b0;
            value[12 - (schedule(model_count) - 1)] = 1'b1;
            value[2] = 1'b1;
            value[1:0] = 2'(model_count / 8);
        end else begin
            value = ASLEEP;
            value[3] = model_state == PRECHARGE && model_timer < PRECHARGE_CYCLES;
        end
        return value;
    endfunction

    wire [12:0] outputs = {en1, en2, en3, en4, en5, en6, en7, en8, en9, pre, ready, phase1, phase0};
    bit compare = 0;

    // Outputs only move at a rising edge or at reset, so the falling edge is a quiet point to compare.
    always @(negedge clk)
        if (compare) check(outputs === expected_outputs(), $sformatf("outputs %b, model %b", outputs, expected_outputs()));

    // OBSERVERS
    realtime pre_rise_time = 0, pre_fall_time = 0;
    always @(posedge pre) pre_rise_time = $realtime;
    always @(negedge pre) pre_fall_time = $realtime;

    function automatic bit asleep();
        return outputs === ASLEEP;
    endfunction

    function automatic int closed_switch();
        logic [8:0] switches;
        switches = {en9, en8, en7, en6, en5, en4, en3, en2, en1};
        for (int i = 0; i < 9; i++)
            if (switches === 9'b1 << i) return i + 1;
        return 0;
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // a random point in the clock cycle, at least 2 ns from either edge
    task automatic off_edge();
        @(negedge clk);
        #($urandom_range(200, 1050) / 100.0);
    endtask

    // STEPS
    task automatic reset_design();
        off_edge();
        rst_n = 1'b0;
        cycles(3);
        off_edge();
        rst_n = 1'b1;
        cycles(4);
        check(asleep(), "sleep after reset");
    endtask

    // Raises wake and checks the preset and the first cycles of the schedule.
    task automatic wake_up(input int periods);
        realtime wake_time;
        int width;
        off_edge();
        wake = 1'b1;
        wake_time = $realtime;

        for (int guard = 0; guard < 10 && pre !== 1'b1; guard++) @(negedge clk);
        check(pre === 1'b1, "pre rises after wake");

        width = 0;
        while (pre === 1'b1 && width < 200) begin
            width++;
            check(en1 === 1'b1 && ready === 1'b0, "S1 closed and not ready during preset");
            @(negedge clk);
        end
        check(width == PRECHARGE_CYCLES, $sformatf("pre lasted %0d cycles", width));
        check(pre_fall_time - pre_rise_time == PRECHARGE_CYCLES * PERIOD,
              $sformatf("pre lasted %.1f ns", pre_fall_time - pre_rise_time));
        check(pre_fall_time - wake_time <= WAKE_TO_PRESET_END * PERIOD,
              $sformatf("preset ended %.1f ns after the wake pin", pre_fall_time - wake_time));

        // one gap cycle with pre low and S1 still closed, then the schedule from c = 0
        check(en1 === 1'b1 && ready === 1'b0 && pre === 1'b0, "gap cycle after the preset");
        @(negedge clk);

        for (int period = 0; period < periods; period++)
            for (int count = 0; count < COUNTS; count++) begin
                if (!(period == 0 && count == 0)) @(negedge clk);
                check(closed_switch() == schedule(count), $sformatf("c=%0d closed S%0d", count, closed_switch()));
                check(ready === 1'b1, $sformatf("ready at c=%0d", count));
                check({phase1, phase0} === 2'(count / 8), $sformatf("phase at c=%0d", count));
                check(pre === 1'b0, "pre low while cycling");
            end
    endtask

    // Waits for the model to reach count c of a period (checked against the design every cycle).
    task automatic wait_count(input int count);
        int guard = 0;
        do begin
            @(negedge clk);
            guard++;
        end while (!(model_state == CYCLE && model_count == count) && guard < 200);
        check(model_state == CYCLE && model_count == count, $sformatf("count %0d reached", count));
    endtask

    // Stops 2 ns after the rising edge that starts the given state, or 2 ns before the next edge when late.
    task automatic enter_cycle(input int state, input int value, input bit late);
        int guard = 0;
        bit found;
        do begin
            @(posedge clk);
            #2;
            guard++;
            found = model_state == state && (state == CYCLE ? model_count : model_timer) == value;
        end while (!found && guard < 200);
        check(found, $sformatf("state %0d at %0d reached", state, value));
        if (late) #(PERIOD - 4.0);
    endtask

    // SLEEP CONTRACT
    // Drops wake, runs clk for SLEEP_BOUND edges and then holds it low, which must leave sleep.
    realtime worst_from_wake = 0, worst_from_preset = 0;
    string   worst_case = "";

    function automatic string timing(input bit late);
        if (late) return "late";
        return "early";
    endfunction

    task automatic drop_wake_and_hold(input bit cycling, input string where);
        realtime fall_time, sleep_time;
        int edges, last_switch, last_phase;
        bit slept;
        logic [12:0] held;
        fall_time = $realtime;
        wake = 1'b0;
        slept = 0;
        last_switch = closed_switch();
        last_phase = {phase1, phase0};

        // The gap cycle after the preset shows the same outputs as sleep, so the model's state decides.
        for (edges = 1; edges <= SLEEP_BOUND; edges++) begin
            @(posedge clk);
            #2;
            if (!slept && model_state == SLEEP && asleep()) begin
                slept = 1;
                sleep_time = $realtime - 2;
            end else if (!slept) begin
                last_switch = closed_switch();
                last_phase = {phase1, phase0};
            end
        end
        clock_on = 0;
        @(negedge clk);
        held = outputs;
        #(HOLD_CYCLES * PERIOD + 1.0);  // off the generator's ticks

        check(slept && asleep() && model_state == SLEEP,
              $sformatf("asleep with clk held %0d edges after wake fell (%s)", SLEEP_BOUND, where));
        check(outputs === held, $sformatf("outputs still with clk held (%s)", where));
        if (cycling)
            check(last_switch == 1 && last_phase == 3, $sformatf("sleep entered from the wait phase (%s)", where));
        if (slept && sleep_time - fall_time > worst_from_wake) begin
            worst_from_wake = sleep_time - fall_time;
            worst_case = where;
        end
        if (slept && !cycling && pre_fall_time < sleep_time && sleep_time - pre_fall_time > worst_from_preset)
            worst_from_preset = sleep_time - pre_fall_time;

        clock_on = 1;
        cycles(2);
        check(asleep(), $sformatf("still asleep with wake low after the clock restarts (%s)", where));
    endtask

    task automatic reset_now(input string where);
        #3;
        rst_n = 1'b0;
        #2;
        check(asleep(), $sformatf("reset reaches the outputs before the next clock edge (%s)", where));
        cycles(3);
        off_edge();
        rst_n = 1'b1;
        cycles(4);
        check(asleep() && model_state == SLEEP, $sformatf("sleep after reset release (%s)", where));
    endtask

    // TESTS
    task automatic run_bench();
        compare = 1;
        reset_design();

        // normal operation over several periods
        wake_up(4);
        wait_count(4);
        off_edge();
        drop_wake_and_hold(1, "c=4");

        // wake falling at every count, early and late in the cycle
        for (int count = 0; count < COUNTS; count++)
            for (int late = 0; late < 2; late++) begin
                wake_up(1);
                enter_cycle(CYCLE, count, late);
                drop_wake_and_hold(1, $sformatf("c=%0d %s", count, timing(late)));
            end

        // wake falling in every precharge cycle and in the gap cycle after it
        for (int cycle = 0; cycle <= PRECHARGE_CYCLES; cycle++)
            for (int late = 0; late < 2; late++) begin
                off_edge();
                wake = 1'b1;
                enter_cycle(PRECHARGE, cycle, late);
                check(pre === (cycle < PRECHARGE_CYCLES), $sformatf("pre in precharge cycle %0d", cycle));
                drop_wake_and_hold(0, $sformatf("precharge cycle %0d %s", cycle, timing(late)));
            end

        $display("worst sleep after wake fell: %.2f cycles (%s)", worst_from_wake / PERIOD, worst_case);
        $display("worst sleep after the end of the preset: %.2f cycles", worst_from_preset / PERIOD);
        check(worst_from_wake > (SLEEP_BOUND - 8) * PERIOD, "the worst case comes near the bound");

        // a wake that rises again before the end of the period is ignored
        wake_up(1);
        wait_count(2);
        off_edge();
        wake = 1'b0;
        cycles(4);
        wake = 1'b1;
        begin
            int guard = 0;
            while (ready === 1'b1 && guard < 60) begin
                check(pre === 1'b0, "no preset while the period finishes");
                @(negedge clk);
                guard++;
            end
            check(ready === 1'b0 && pre === 1'b0 && en1 === 1'b1, "sleep after the latched request");
            guard = 0;
            while (pre !== 1'b1 && guard < 10) begin
                @(negedge clk);
                guard++;
            end
            check(pre === 1'b1, "precharge again from sleep with wake high");
        end
        cycles(PRECHARGE_CYCLES + 20);
        check(ready === 1'b1, "cycling again after the second preset");

        // asynchronous reset at every count, with wake held high
        for (int count = 0; count < COUNTS; count++) begin
            wait_count(count);
            reset_now($sformatf("c=%0d", count));
        end

        // asynchronous reset in precharge, in the gap cycle and in sleep
        for (int cycle = 0; cycle <= PRECHARGE_CYCLES; cycle += (cycle < 74 ? 37 : 1)) begin
            enter_cycle(PRECHARGE, cycle, 0);
            check(pre === (cycle < PRECHARGE_CYCLES), $sformatf("pre in precharge cycle %0d", cycle));
            reset_now($sformatf("precharge cycle %0d", cycle));
        end
        off_edge();
        wake = 1'b0;
        cycles(COUNTS + 100);
        check(model_state == SLEEP, "asleep before the reset in sleep");
        reset_now("sleep");
        cycles(10);
        check(asleep(), "sleep after reset with wake low");
    endtask

    // Counts output bits that are ever X or Z after reset and the synchroniser cycles.
    task automatic run_reset();
        logic [12:0] unknown = 13'b0;
        bit watch = 0;
        int count;

        fork
            forever begin
                @(negedge clk);
                if (watch)
                    for (int i = 0; i < 13; i++)
                        if ($isunknown(outputs[i])) unknown[i] = 1'b1;
            end
        join_none

        cycles(3);
        off_edge();
        rst_n = 1'b1;
        cycles(3);
        watch = 1;

        cycles(5);
        off_edge();
        wake = 1'b1;
        cycles(PRECHARGE_CYCLES + 3 * COUNTS + 10);
        off_edge();
        wake = 1'b0;
        cycles(SLEEP_BOUND + 10);
        off_edge();
        rst_n = 1'b0;
        cycles(2);
        off_edge();
        rst_n = 1'b1;
        cycles(20);

        count = 0;
        for (int i = 0; i < 13; i++) count += unknown[i];
        $display("unknown_outputs = %0d", count);
    endtask

    // WATCHDOG
    initial begin
        #(100000 * PERIOD);
        $display("FAIL: bench did not finish");
        $fatal(1);
    end

    initial begin
        string test;
        if (!$value$plusargs("test=%s", test)) test = "bench";
        if (test == "bench") begin
            run_bench();
            if (checks < 1000) begin
                $display("FAIL: only %0d checks ran", checks);
                $fatal(1);
            end
            $display("checks = %0d", checks);
            $display("failures = %0d", failures);
        end else if (test == "reset") begin
            run_reset();
        end else begin
            $display("FAIL: unknown test %s", test);
            $fatal(1);
        end
        $finish;
    end

endmodule
