`timescale 1ns/10ps

module pclk_seq_tb;

    localparam real PERIOD = 25.0;
    localparam int  PRECHARGE_CYCLES = 76;
    localparam int  WAKE_TO_PRESET_END = 80;  // cycles from the wake pin
    localparam int  WAKE_FALL_TO_SLEEP = 24;  // cycles from the wake pin

    localparam int SLEEP     = 0;
    localparam int PRECHARGE = 1;
    localparam int CYCLE     = 2;

    // closed switch for each count
    function automatic int schedule(input int count);
        if (count <= 3) return count + 2;
        if (count <= 7) return 5;
        if (count <= 10) return 12 - count;
        return 1;
    endfunction

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic wake = 1'b0;
    logic en1, en2, en3, en4, en5, pre, ready, phase1, phase0;

    pclk_seq dut (
        .clk(clk), .rst_n(rst_n), .wake(wake),
        .en1(en1), .en2(en2), .en3(en3), .en4(en4), .en5(en5),
        .pre(pre), .ready(ready), .phase1(phase1), .phase0(phase0)
    );

    always #(PERIOD / 2) clk = ~clk;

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
                    if (model_count == 15 && model_stop) model_state = SLEEP;
                    model_count = (model_count + 1) % 16;
                end
            endcase
        end
    end

    function automatic logic [8:0] expected_outputs();
        logic [8:0] value;  // en1..en5 pre ready phase1 phase0
        if (model_state == CYCLE) begin
            value = 9'b0;
            value[8 - (schedule(model_count) - 1)] = 1'b1;
            value[2] = 1'b1;
            value[1:0] = 2'(model_count / 4);
        end else begin
            value = {5'b10000, model_state == PRECHARGE && model_timer < PRECHARGE_CYCLES, 1'b0, 2'b11};
        end
        return value;
    endfunction

    wire [8:0] outputs = {en1, en2, en3, en4, en5, pre, ready, phase1, phase0};
    bit compare = 0;

    // Outputs only move at a rising edge or at reset, so the falling edge is a quiet point to compare.
    always @(negedge clk)
        if (compare) check(outputs === expected_outputs(), $sformatf("outputs %b, model %b", outputs, expected_outputs()));

    // OBSERVERS
    realtime pre_rise_time = 0, pre_fall_time = 0;
    always @(posedge pre) pre_rise_time = $realtime;
    always @(negedge pre) pre_fall_time = $realtime;

    function automatic bit asleep();
        return outputs === 9'b10000_0_0_11;
    endfunction

    function automatic int closed_switch();
        case ({en5, en4, en3, en2, en1})
            5'b00001: return 1;
            5'b00010: return 2;
            5'b00100: return 3;
            5'b01000: return 4;
            5'b10000: return 5;
            default:  return 0;
        endcase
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

        // schedule from c = 0, read back one cycle at a time
        for (int period = 0; period < periods; period++)
            for (int count = 0; count < 16; count++) begin
                if (!(period == 0 && count == 0)) @(negedge clk);
                check(closed_switch() == schedule(count), $sformatf("c=%0d closed S%0d", count, closed_switch()));
                check(ready === 1'b1, $sformatf("ready at c=%0d", count));
                check({phase1, phase0} === 2'(count / 4), $sformatf("phase at c=%0d", count));
                check(pre === 1'b0, "pre low while cycling");
            end
    endtask

    // Waits for the model to reach count c of a period (checked against the design every cycle).
    task automatic wait_count(input int count);
        int guard = 0;
        do begin
            @(negedge clk);
            guard++;
        end while (!(model_state == CYCLE && model_count == count) && guard < 100);
        check(model_state == CYCLE && model_count == count, $sformatf("count %0d reached", count));
    endtask

    // Drops wake and checks that sleep follows within the bound, after c = 15 when cycling.
    task automatic drop_wake_and_sleep(input bit cycling);
        realtime fall_time;
        int edges, last_switch, last_phase;
        fall_time = $realtime;
        wake = 1'b0;
        edges = 0;
        last_switch = closed_switch();
        last_phase = {phase1, phase0};
        // The gap cycle after the preset shows the same outputs as sleep, so the model's state decides.
        while (!(model_state == SLEEP && asleep()) && edges < 60) begin
            last_switch = closed_switch();
            last_phase = {phase1, phase0};
            @(negedge clk);
            edges++;
        end
        check(asleep(), "sleep after wake fell");
        // sleep began at the rising edge half a period before this check
        check(($realtime - PERIOD / 2 - fall_time) <= WAKE_FALL_TO_SLEEP * PERIOD,
              $sformatf("sleep %.1f ns after wake fell", $realtime - PERIOD / 2 - fall_time));
        if (cycling)
            check(last_switch == 1 && last_phase == 3, "sleep entered from the wait phase");
        cycles(5);
        check(asleep(), "still asleep with wake low");
    endtask

    // TESTS
    task automatic run_bench();
        compare = 1;
        reset_design();

        // normal operation over several periods
        wake_up(5);
        wait_count(4);
        off_edge();
        drop_wake_and_sleep(1);

        // wake falling at every count
        for (int count = 0; count < 16; count++) begin
            wake_up(1);
            wait_count(count);
            #($urandom_range(200, 1050) / 100.0);
            drop_wake_and_sleep(1);
        end

        // wake falling in every precharge cycle and in the gap cycle after it
        for (int cycle = 0; cycle <= PRECHARGE_CYCLES; cycle++) begin  // the gap cycle too
            int guard = 0;
            off_edge();
            wake = 1'b1;
            while (!(model_state == PRECHARGE && model_timer == cycle) && guard < 100) begin
                @(negedge clk);
                guard++;
            end
            check(pre === (cycle < PRECHARGE_CYCLES), $sformatf("pre in precharge cycle %0d", cycle));
            #($urandom_range(200, 1050) / 100.0);
            drop_wake_and_sleep(0);
        end

        // a wake that rises again before the end of the period is ignored
        wake_up(1);
        wait_count(2);
        off_edge();
        wake = 1'b0;
        cycles(4);
        wake = 1'b1;
        begin
            int guard = 0;
            while (ready === 1'b1 && guard < 40) begin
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

        // asynchronous reset in the middle of hold
        wait_count(5);
        #3;
        rst_n = 1'b0;
        #2;
        check(asleep(), "reset reaches the outputs before the next clock edge");
        cycles(3);
        off_edge();
        rst_n = 1'b1;
        cycles(4);
        check(asleep(), "sleep after reset release");
        cycles(PRECHARGE_CYCLES + 20);
        check(ready === 1'b1, "cycling after reset with wake held high");

        // asynchronous reset during precharge
        wait_count(15);
        off_edge();
        wake = 1'b0;
        cycles(30);
        off_edge();
        wake = 1'b1;
        cycles(20);
        check(pre === 1'b1, "in precharge before reset");
        #3;
        rst_n = 1'b0;
        #2;
        check(asleep(), "reset ends the preset at once");
        off_edge();
        wake = 1'b0;
        rst_n = 1'b1;
        cycles(10);
        check(asleep(), "sleep after reset with wake low");
    endtask

    // Counts output bits that are ever X or Z after reset and the synchroniser cycles.
    task automatic run_reset();
        logic [8:0] unknown = 9'b0;
        bit watch = 0;
        int count;

        fork
            forever begin
                @(negedge clk);
                if (watch)
                    for (int i = 0; i < 9; i++)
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
        cycles(PRECHARGE_CYCLES + 3 * 16 + 10);
        off_edge();
        wake = 1'b0;
        cycles(30);
        off_edge();
        rst_n = 1'b0;
        cycles(2);
        off_edge();
        rst_n = 1'b1;
        cycles(20);

        count = 0;
        for (int i = 0; i < 9; i++) count += unknown[i];
        $display("unknown_outputs = %0d", count);
    endtask

    // WATCHDOG
    initial begin
        #(40000 * PERIOD);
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
