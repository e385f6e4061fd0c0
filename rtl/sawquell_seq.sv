// Start-up sequencer on the reference clock. A rising enable takes the register values,
// turns on the bias and VCO, precharges vtune, runs the band search with the MMD held at
// 16, then closes the loop and waits for lock. Once the loop is closed, a vtune monitor
// trip that lasts MonitorCycles steps the band one code toward the trip and relocks; a
// trip at the end code or a lock time-out ends in the failure state, held until enable falls.
// The time-out counts the cycles spent without lock since the loop closed (or since a
// step from lock), so a loss of lock does not start it again.
module sawquell_seq #(
    parameter int BiasCycles = 525,          // 3.5 us
    parameter int PrechargeCycles = 150,     // 1 us
    parameter int LockTimeoutCycles = 1500,  // 10 us
    // Longer than the loop's overshoot after closing or after a band step, so only a
    // vtune that stays outside the monitor's window moves the band
    parameter int MonitorCycles = 256
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    // Register values, quasi-static while enable is high
    input  logic        enable,
    input  logic        override,
    input  logic [5:0]  override_band,
    input  logic [28:0] ratio_setting,
    output logic [28:0] ratio,

    output logic        search_start,
    output logic        search_abort,
    input  logic        search_done,
    input  logic [5:0]  search_band,

    output logic        lock_clear,
    input  logic        lock_detected,

    input  logic        mon_hi,
    input  logic        mon_lo,

    output logic        en,
    output logic        pre,
    output logic        hold,
    output logic [5:0]  band,
    output logic        locked,
    output logic        cal_done,
    output logic        cal_fail,
    output logic [3:0]  state,
    output logic [3:0]  steps
);

    typedef enum logic [3:0] {
        Idle      = 4'd0,
        Bias      = 4'd1,
        Precharge = 4'd2,
        Search    = 4'd3,
        LockWait  = 4'd4,
        Locked    = 4'd5,
        Fail      = 4'd6
    } state_t;

    localparam int TimerWidth = $clog2(BiasCycles + PrechargeCycles + LockTimeoutCycles + 1);
    localparam int MonitorWidth = $clog2(MonitorCycles + 1);

    state_t                  current;
    logic [TimerWidth-1:0]   timer;
    logic                    enable_last;
    logic                    override_taken;
    logic                    high_seen, low_seen;
    logic [MonitorWidth-1:0] high_run, low_run;
    logic                    high_trip, low_trip;
    logic                    watching;
    logic                    tripped;
    logic                    at_end;

    assign state = current;

    // Monitor
    sawquell_sync #(.Width(2)) monitor_sync (
        .clk(ref_clk), .rst_n(rst_n), .d({mon_hi, mon_lo}), .q({high_seen, low_seen})
    );

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            high_run <= '0;
            low_run  <= '0;
        end else if (!watching || high_trip || low_trip) begin
            high_run <= '0;
            low_run  <= '0;
        end else begin
            high_run <= high_seen ? high_run + 1'b1 : '0;
            low_run  <= low_seen ? low_run + 1'b1 : '0;
        end
    end

    assign high_trip = high_run == MonitorWidth'(MonitorCycles);
    assign low_trip = low_run == MonitorWidth'(MonitorCycles);
    assign watching = (current == LockWait || current == Locked) && !override_taken;
    assign tripped = watching && (high_trip || low_trip) && (lock_detected == (current == Locked));
    assign at_end = (high_trip && band == 6'd63) || (low_trip && band == 6'd0);

    assign search_abort = current != Search;

    // The detector is cleared on the same edge that a band step enters LockWait, so the
    // wait never sees the lock of the old band.
    assign lock_clear = !(current == LockWait || current == Locked) || tripped;

    // Sequence
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            current        <= Idle;
            timer          <= '0;
            enable_last    <= 1'b0;
            override_taken <= 1'b0;
            ratio          <= 29'h19E66666;
            search_start   <= 1'b0;
            en             <= 1'b0;
            pre            <= 1'b0;
            hold           <= 1'b1;
            band           <= '0;
            locked         <= 1'b0;
            cal_done       <= 1'b0;
            cal_fail       <= 1'b0;
            steps          <= '0;
        end else begin
            enable_last  <= enable;
            search_start <= 1'b0;

            if (!enable) begin
                current  <= Idle;
                timer    <= '0;
                en       <= 1'b0;
                pre      <= 1'b0;
                hold     <= 1'b1;
                locked   <= 1'b0;
                cal_done <= 1'b0;
                cal_fail <= 1'b0;
            end else begin
                case (current)
                    Idle: begin
                        if (!enable_last) begin
                            ratio          <= ratio_setting;
                            override_taken <= override;
                            timer          <= '0;
                            en             <= 1'b1;
                            current        <= Bias;
                        end
                    end

                    Bias: begin
                        if (timer == TimerWidth'(BiasCycles - 1)) begin
                            timer   <= '0;
                            pre     <= 1'b1;
                            current <= Precharge;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    Precharge: begin
                        if (timer != TimerWidth'(PrechargeCycles - 1)) begin
                            timer <= timer + 1'b1;
                        end else if (override_taken) begin
                            timer    <= '0;
                            band     <= override_band;
                            pre      <= 1'b0;
                            hold     <= 1'b0;
                            cal_done <= 1'b1;
                            current  <= LockWait;
                        end else begin
                            timer        <= '0;
                            search_start <= 1'b1;
                            current      <= Search;
                        end
                    end

                    Search: begin
                        band <= search_band;
                        if (search_done) begin
                            pre      <= 1'b0;
                            hold     <= 1'b0;
                            cal_done <= 1'b1;
                            current  <= LockWait;
                        end
                    end

                    LockWait: begin
                        if (lock_detected) begin
                            locked  <= 1'b1;
                            current <= Locked;
                        end else if (tripped && at_end) begin
                            cal_fail <= 1'b1;
                            current  <= Fail;
                        end else if (tripped) begin
                            // The time-out keeps running, so steps without lock end in failure
                            band  <= high_trip ? band + 1'b1 : band - 1'b1;
                            steps <= steps + 1'b1;
                        end else if (timer == TimerWidth'(LockTimeoutCycles - 1)) begin
                            cal_fail <= 1'b1;
                            current  <= Fail;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    Locked: begin
                        if (!lock_detected) begin
                            // The time-out goes on from where the wait left it, so a
                            // loop that keeps dropping lock still ends in Fail
                            locked  <= 1'b0;
                            current <= LockWait;
                        end else if (tripped) begin
                            // A trip at the end code cannot be followed by a step
                            if (at_end) begin
                                locked   <= 1'b0;
                                cal_fail <= 1'b1;
                                current  <= Fail;
                            end else begin
                                band    <= high_trip ? band + 1'b1 : band - 1'b1;
                                steps   <= steps + 1'b1;
                                timer   <= '0;
                                locked  <= 1'b0;
                                current <= LockWait;
                            end
                        end
                    end

                    Fail: ;

                    default: current <= Idle;
                endcase
            end
        end
    end

endmodule
