// Power-clock sequencer of the 8-step variant: the 4-step's logic with 32 counts a period.
module pclk8_seq (
    input  logic clk,
    input  logic rst_n,  // asynchronous assertion
    input  logic wake,   // asynchronous
    output logic en1,
    output logic en2,
    output logic en3,
    output logic en4,
    output logic en5,
    output logic en6,
    output logic en7,
    output logic en8,
    output logic en9,
    output logic pre,
    output logic ready,
    output logic phase1,
    output logic phase0
);

    localparam logic [6:0] PRECHARGE_LAST = 7'd75;  // pre high for 76 cycles (timer 0 to 75)
    localparam logic [6:0] GAP_LAST       = 7'd76;  // then one cycle with pre low before c = 0
    localparam logic [4:0] COUNT_LAST     = 5'd31;

    typedef enum logic [1:0] {
        SLEEP     = 2'd0,
        PRECHARGE = 2'd1,
        CYCLE     = 2'd2
    } mode_t;

    // RESET SYNCHRONISER
    logic reset_meta_n, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_sync_n <= reset_meta_n;
        end
    end

    // WAKE SYNCHRONISER
    logic wake_meta, wake_sync;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
        end else begin
            wake_meta <= wake;
            wake_sync <= wake_meta;
        end
    end

    // NEXT STATE
    mode_t      mode, mode_next;
    logic [4:0] count, count_next;
    logic [6:0] timer, timer_next;
    logic       stop, stop_next;  // latched sleep request

    always_comb begin
        mode_next  = mode;
        count_next = count;
        timer_next = timer;
        stop_next  = stop;

        case (mode)
            SLEEP: begin
                count_next = 5'd0;
                timer_next = 7'd0;
                stop_next  = 1'b0;
                if (wake_sync) mode_next = PRECHARGE;
            end

            PRECHARGE: begin
                count_next = 5'd0;
                stop_next  = 1'b0;
                if (!wake_sync) begin
                    mode_next  = SLEEP;
                    timer_next = 7'd0;
                end else if (timer == GAP_LAST) begin
                    mode_next  = CYCLE;
                    timer_next = 7'd0;
                end else begin
                    timer_next = timer + 7'd1;
                end
            end

            CYCLE: begin
                timer_next = 7'd0;
                stop_next  = stop | ~wake_sync;
                count_next = count + 5'd1;
                if (count == COUNT_LAST && stop_next) begin
                    mode_next  = SLEEP;
                    count_next = 5'd0;
                    stop_next  = 1'b0;
                end
            end

            default: begin
                mode_next  = SLEEP;
                count_next = 5'd0;
                timer_next = 7'd0;
                stop_next  = 1'b0;
            end
        endcase
    end

    // OUTPUT DECODE
    // Outputs are decoded from the next state and registered, so no decoding glitch reaches the drivers.
    logic [8:0] switch_next;  // en9..en1
    logic       pre_next, ready_next;
    logic [1:0] phase_next;

    always_comb begin
        switch_next = 9'b0_0000_0001;
        pre_next    = 1'b0;
        ready_next  = 1'b0;
        phase_next  = 2'b11;

        // The ladder is switched off one cycle before the first step, so its taps are open
        // before S2 joins T1 to pc, and its turn-off charge is not drawn in the first period.
        if (mode_next == PRECHARGE && timer_next <= PRECHARGE_LAST) pre_next = 1'b1;

        if (mode_next == CYCLE) begin
            ready_next = 1'b1;
            phase_next = count_next[4:3];
            if (count_next <= 5'd6)
                switch_next = 9'b0_0000_0010 << count_next;           // up ramp
            else if (count_next <= 5'd15)
                switch_next = 9'b1_0000_0000;                         // S9
            else if (count_next <= 5'd22)
                switch_next = 9'b0_1000_0000 >> (count_next - 5'd16);  // down ramp
        end
    end

    // STATE AND OUTPUT REGISTERS
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            mode   <= SLEEP;
            count  <= 5'd0;
            timer  <= 7'd0;
            stop   <= 1'b0;
            {en9, en8, en7, en6, en5, en4, en3, en2, en1} <= 9'b0_0000_0001;
            pre    <= 1'b0;
            ready  <= 1'b0;
            {phase1, phase0} <= 2'b11;
        end else begin
            mode   <= mode_next;
            count  <= count_next;
            timer  <= timer_next;
            stop   <= stop_next;
            {en9, en8, en7, en6, en5, en4, en3, en2, en1} <= switch_next;
            pre    <= pre_next;
            ready  <= ready_next;
            {phase1, phase0} <= phase_next;
        end
    end

endmodule
