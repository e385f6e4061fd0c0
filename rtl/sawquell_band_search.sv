// Binary search for the bank code whose frequency is nearest the target, run with vtune
// precharged and the MMD held at 16. Each decision sets a trial code, waits for the tank
// to settle, counts ftap through the fast counter over GateCycles reference cycles and
// compares the count with 128 N. The last code found too slow and the last code found
// too fast are always neighbours, so their stored counts decide the nearest band without
// another count, except when every trial was too fast and code 0 must be counted.
module sawquell_band_search #(
    // The bank's off switches are pulled up through 90 kOhm, about 20 ns with their
    // capacitance, so 32 cycles (213 ns) leave ten time constants before the count.
    parameter int SettleCycles = 32,
    parameter int GateCycles = 256,
    // Lets a carry that rises as the gate closes pass its synchroniser and edge flop,
    // and lets the fast counter's ripple settle before count_q is read.
    parameter int DrainCycles = 4
) (
    input  logic        ref_clk,
    input  logic        rst_n,

    input  logic        start,
    input  logic        abort,
    input  logic [28:0] ratio,
    output logic        done,
    output logic [5:0]  band,
    output logic [15:0] count,

    output logic        count_en,
    input  logic [5:0]  count_q,
    input  logic        count_carry
);

    typedef enum logic [2:0] {
        Idle,
        Settle,
        Gate,
        Drain,
        Decide,
        Choose
    } step_t;

    localparam int TimerWidth = $clog2(SettleCycles + GateCycles + DrainCycles + 1);

    step_t                 step;
    logic [TimerWidth-1:0] timer;
    logic [5:0]            result;
    logic [5:0]            bit_mask;
    logic                  zero_check;
    logic                  have_slow;
    logic [15:0]           count_slow;
    logic [15:0]           count_fast;
    logic [5:0]            q_start;
    logic [5:0]            q_end;
    logic [9:0]            carries;
    logic                  carry_seen;
    logic                  carry_last;
    logic                  carry_rise;
    logic [15:0]           measured;
    logic [41:0]           target;
    logic                  slow;
    logic [5:0]            final_code;
    logic                  pick_upper;

    // Carry edges
    sawquell_sync carry_sync (.clk(ref_clk), .rst_n(rst_n), .d(count_carry), .q(carry_seen));

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) carry_last <= 1'b0;
        else        carry_last <= carry_seen;
    end

    assign carry_rise = carry_seen && !carry_last;

    // Count and comparisons
    // count_q is multi-bit and asynchronous, and is read only after the gate has been
    // closed for at least DrainCycles, so it is a quasi-static input (false path).
    assign measured = {carries, 6'b0} + 16'(q_end) - 16'(q_start);
    assign target = 42'(ratio) * 42'(GateCycles);
    assign slow = {1'b0, measured, 25'b0} < target;

    assign pick_upper = {1'b0, 17'(count_slow) + 17'(count_fast), 24'b0} < target;
    assign final_code = (result == 6'd63 || !pick_upper) ? result : result + 6'd1;

    // Search
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            step       <= Idle;
            timer      <= '0;
            result     <= '0;
            bit_mask   <= '0;
            zero_check <= 1'b0;
            have_slow  <= 1'b0;
            count_slow <= '0;
            count_fast <= '0;
            q_start    <= '0;
            q_end      <= '0;
            carries    <= '0;
            done       <= 1'b0;
            band       <= '0;
            count      <= '0;
            count_en   <= 1'b0;
        end else begin
            done <= 1'b0;

            if (carry_rise && (step == Gate || step == Drain)) carries <= carries + 1'b1;

            if (abort) begin
                step     <= Idle;
                timer    <= '0;
                count_en <= 1'b0;
            end else case (step)
                Idle: begin
                    if (start) begin
                        result     <= '0;
                        bit_mask   <= 6'b100000;
                        zero_check <= 1'b0;
                        have_slow  <= 1'b0;
                        band       <= 6'b100000;
                        timer      <= '0;
                        step       <= Settle;
                    end
                end

                Settle: begin
                    if (timer == TimerWidth'(SettleCycles - 1)) begin
                        q_start  <= count_q;
                        carries  <= '0;
                        count_en <= 1'b1;
                        timer    <= '0;
                        step     <= Gate;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                Gate: begin
                    if (timer == TimerWidth'(GateCycles - 1)) begin
                        count_en <= 1'b0;
                        timer    <= '0;
                        step     <= Drain;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                Drain: begin
                    if (timer == TimerWidth'(DrainCycles - 1)) begin
                        q_end <= count_q;
                        timer <= '0;
                        step  <= Decide;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                Decide: begin
                    count <= measured;
                    step  <= Settle;

                    if (zero_check) begin
                        count_slow <= measured;
                        step       <= Choose;
                    end else begin
                        if (slow) begin
                            result     <= band;
                            count_slow <= measured;
                            have_slow  <= 1'b1;
                        end else begin
                            count_fast <= measured;
                        end

                        if (bit_mask != 6'b000001) begin
                            bit_mask <= bit_mask >> 1;
                            band     <= (slow ? band : result) | (bit_mask >> 1);
                        end else if (!slow && !have_slow) begin
                            // Every trial was too fast, so code 0 has not been counted
                            zero_check <= 1'b1;
                            band       <= 6'd0;
                        end else begin
                            step <= Choose;
                        end
                    end
                end

                // The last slow and last fast codes are neighbours, so take the nearer
                Choose: begin
                    band <= final_code;
                    done <= 1'b1;
                    step <= Idle;
                end

                default: step <= Idle;
            endcase
        end
    end

endmodule
