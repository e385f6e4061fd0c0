// Self-checking testbench for sawquell_logic around a behavioural VCO, fast counter, MMD and loop
`timescale 1ps/1ps

module tb_sawquell_logic;

    localparam real ReferenceHz = 150.0e6;
    localparam real StepPs = 100.0;
    localparam real FractionScale = 16777216.0;
    localparam int  ReferenceHalfPs = 3333;

    logic        ref_clk = 1'b0;
    logic        fdiv = 1'b0;
    logic        pclk = 1'b0;
    logic        rst_n = 1'b1;
    logic        presetn = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = 8'h00;
    logic [31:0] pwdata = 32'h0;
    logic [5:0]  count_q = 6'd0;
    logic        count_carry;
    logic        mon_hi = 1'b0;
    logic        mon_lo = 1'b0;
    logic        up_wide = 1'b0;
    logic        dn_wide = 1'b0;

    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        en;
    logic        pre;
    logic [5:0]  band;
    logic [3:0]  p;
    logic        count_en;
    logic        locked;
    logic        cal_fail;

    int passed = 0;
    int failed = 0;

    sawquell_logic dut (.*);

    always #ReferenceHalfPs ref_clk = !ref_clk;
    always #10000 pclk = !pclk;

    // Behavioural VCO: f = base + code x step + gain x (vtune - 0.6) + drift
    real vco_base_hz = 7.37e9;
    real vco_step_hz = 17.5e6;
    real vco_gain_hz = 70.0e6;
    real drift_hz = 0.0;
    real n_loop = 25.9;     // ratio that the loop settles to
    real vtune = 0.0;
    real lock_voltage;
    bit  vco_running = 1'b0;
    bit  in_window = 1'b0;
    bit  kick = 1'b0;       // forces the detector outside its window
    real ftap_phase = 0.0;
    real core_phase = 0.0;
    int  modulus = 16;
    longint modulus_sum = 0;
    int  modulus_count = 0;

    function automatic real vco_hz(input int code, input real voltage);
        return vco_base_hz + code * vco_step_hz + vco_gain_hz * (voltage - 0.6) + drift_hz;
    endfunction

    // Code whose frequency at 0.6 V is nearest the target
    function automatic int nearest_code(input real n);
        real target = 2.0 * n * ReferenceHz;
        real best = 1.0e30;
        int  code_found = 0;
        for (int code = 0; code < 64; code++) begin
            real distance = vco_hz(code, 0.6) - target;
            if (distance < 0.0) distance = -distance;
            if (distance < best) begin
                best = distance;
                code_found = code;
            end
        end
        return code_found;
    endfunction

    // VCO start-up after en
    always @(posedge en) begin
        #2900000;
        if (en) vco_running = 1'b1;
    end
    always @(negedge en) vco_running = 1'b0;

    // Tuning voltage, fast counter and MMD, stepped every 100 ps
    assign count_carry = !count_q[5];

    always begin
        real frequency;
        real target_voltage;
        real time_constant;
        #(StepPs);
        frequency = vco_hz(band, vtune);
        lock_voltage = 0.6 + (2.0 * n_loop * ReferenceHz - vco_hz(band, 0.6)) / vco_gain_hz;

        // Precharge pulls vtune to 0.6 V; the closed loop pulls it to the lock voltage
        // inside the pump's range
        if (!en) begin
            target_voltage = 0.0;
            time_constant = 100.0e3;
        end else if (pre) begin
            target_voltage = 0.6;
            time_constant = 100.0e3;
        end else if (!vco_running) begin
            target_voltage = vtune;
            time_constant = 100.0e3;
        end else begin
            target_voltage = lock_voltage;
            if (target_voltage > 1.0) target_voltage = 1.1;
            if (target_voltage < 0.2) target_voltage = 0.1;
            time_constant = 500.0e3;
        end
        vtune = vtune + (target_voltage - vtune) * StepPs / time_constant;
        in_window = en && !pre && vco_running && !kick && lock_voltage >= 0.2 && lock_voltage <= 1.0
                    && (vtune - lock_voltage) < 0.02 && (lock_voltage - vtune) < 0.02;
        mon_hi = en && vtune > 0.85;
        mon_lo = en && vtune < 0.35;

        if (vco_running) begin
            if (count_en) begin
                ftap_phase = ftap_phase + frequency / 4.0 * StepPs * 1.0e-12;
                while (ftap_phase >= 1.0) begin
                    ftap_phase = ftap_phase - 1.0;
                    count_q = count_q + 1'b1;
                end
            end
            fdiv = 1'b0;
            core_phase = core_phase + frequency / 2.0 * StepPs * 1.0e-12;
            if (core_phase >= modulus) begin
                core_phase = core_phase - modulus;
                fdiv = 1'b1;
                modulus = 16 + p;
                if (!pre && in_window) begin
                    modulus_sum += modulus;
                    modulus_count++;
                end
            end
        end else begin
            fdiv = 1'b0;
        end
    end

    // Lock window flags: the late side's flag follows the window about 2 ns after each
    // reference edge, and hold (pre) clears both
    always @(posedge ref_clk) begin
        #2000;
        up_wide = en && !pre && !in_window;
        dn_wide = 1'b0;
    end

    // Lock that comes and goes, in periods of 300 reference cycles
    bit flicker = 1'b0;
    int flicker_cycle = 0;
    int locks_seen = 0;
    always @(posedge ref_clk) begin
        if (flicker) begin
            kick <= flicker_cycle >= 100;
            flicker_cycle <= flicker_cycle == 299 ? 0 : flicker_cycle + 1;
        end else begin
            flicker_cycle <= 0;
        end
    end
    always @(posedge locked) locks_seen++;

    // p must be 0 whenever the MMD is held for the band search
    int held_errors = 0;
    always @(posedge fdiv) if (pre && p !== 4'd0) held_errors++;

    // APB
    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(posedge pclk);
        psel <= 1'b1; pwrite <= 1'b1; paddr <= address; pwdata <= data;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
    endtask

    task automatic apb_read(input logic [7:0] address, output logic [31:0] data, output logic error);
        @(posedge pclk);
        psel <= 1'b1; pwrite <= 1'b0; paddr <= address;
        @(posedge pclk);
        penable <= 1'b1;
        @(negedge pclk);
        data = prdata;
        error = pslverr;
        @(posedge pclk);
        psel <= 1'b0; penable <= 1'b0;
    endtask

    // Truncated, so that 26.6 gives the highest accepted word
    function automatic logic [31:0] ratio_word(input real n);
        return 32'($rtoi(n * FractionScale));
    endfunction

    task automatic check(input bit condition, input string what);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    // Status fields
    logic [31:0] status;
    logic        error;

    task automatic read_status();
        apb_read(8'h0C, status, error);
    endtask

    // Wait for an output level with a limit in reference cycles; returns the cycles waited or -1
    typedef enum {WatchPre, WatchLocked, WatchFail} watch_t;

    function automatic logic watched(input watch_t which);
        case (which)
            WatchPre:    return pre;
            WatchLocked: return locked;
            default:     return cal_fail;
        endcase
    endfunction

    task automatic wait_for(input watch_t which, input logic level, input int limit, output int cycles);
        cycles = -1;
        for (int cycle = 0; cycle < limit; cycle++) begin
            if (watched(which) === level) begin
                cycles = cycle;
                return;
            end
            @(posedge ref_clk);
        end
    endtask

    // Start the sequencer with a ratio and wait for the search and the lock
    int first_gate_cycle;
    int precharge_cycle;
    int close_cycle;
    int lock_cycle;
    int gate_openings;
    int cycle_counter = 0;
    bit counting_gates = 1'b0;
    always @(posedge ref_clk) cycle_counter++;
    always @(posedge count_en) if (counting_gates) begin
        if (gate_openings == 0) first_gate_cycle = cycle_counter;
        gate_openings++;
    end

    task automatic start(input real n, input bit override, input logic [5:0] override_band);
        int cycles;
        int enable_cycle;
        apb_write(8'h00, 32'h0);
        repeat (8) @(posedge ref_clk);
        apb_write(8'h04, ratio_word(n));
        apb_write(8'h08, {26'b0, override_band});
        apb_write(8'h10, 32'h1C);
        n_loop = n;
        gate_openings = 0;
        first_gate_cycle = -1;
        counting_gates = 1'b1;
        modulus_sum = 0;
        modulus_count = 0;
        held_errors = 0;
        apb_write(8'h00, {30'b0, override, 1'b1});
        enable_cycle = cycle_counter;
        wait_for(WatchPre, 1'b1, 1000, cycles);
        check(cycles >= 0, "pre rises after the bias wait");
        check(cycle_counter - enable_cycle >= 525 && cycle_counter - enable_cycle <= 540,
              $sformatf("bias wait of 525 cycles (%0d)", cycle_counter - enable_cycle));
        precharge_cycle = cycle_counter;
        wait_for(WatchPre, 1'b0, 3000, cycles);
        close_cycle = cycle_counter;
        check(cycles >= 0, "pre falls after the search");
    endtask

    task automatic expect_lock(input string name, input int expected_band);
        int cycles;
        wait_for(WatchLocked, 1'b1, 2000, cycles);
        lock_cycle = cycle_counter;
        check(cycles >= 0, {name, ": locked"});
        check(band == 6'(expected_band), $sformatf("%s: band %0d, expected %0d", name, band, expected_band));
        check(cal_fail === 1'b0, {name, ": no calibration failure"});
        check(held_errors == 0, {name, ": p is 0 while the MMD is held"});
        repeat (40) @(posedge ref_clk);
        read_status();
        check(status[0] && status[1] && !status[2], $sformatf("%s: STATUS locked, cal_done (%h)", name, status));
        check(status[13:8] == band && status[19:16] == 4'd5, $sformatf("%s: STATUS band and state (%h)", name, status));
    endtask

    // Cases
    logic [31:0] value;
    int          cycles;
    real         mean;
    int          expected;

    initial begin
        #100;
        rst_n = 1'b0;
        presetn = 1'b0;
        #5000;
        rst_n = 1'b1;
        presetn = 1'b1;
        repeat (4) @(posedge pclk);

        // Registers after reset
        apb_read(8'h00, value, error);
        check(value == 32'h0 && !error, "CTRL resets to 0");
        apb_read(8'h04, value, error);
        check(value == 32'h19E66666, $sformatf("RATIO resets to 25.9 (%h)", value));
        read_status();
        check(status == 32'h0, $sformatf("STATUS is 0 after reset (%h)", status));
        apb_read(8'h18, value, error);
        check(error, "unmapped address answers with pslverr");
        apb_read(8'h14, value, error);
        check(!error, "COUNT answers without pslverr");

        // Ratio range
        apb_write(8'h04, ratio_word(25.8));
        apb_read(8'h04, value, error);
        read_status();
        check(value == ratio_word(25.8) && !status[3], "N = 25.8 accepted");
        apb_write(8'h04, ratio_word(25.2));
        apb_read(8'h04, value, error);
        read_status();
        check(value == ratio_word(25.8) && status[3], "N = 25.2 refused, old value kept, ratio_err set");
        apb_write(8'h10, 32'h8);
        read_status();
        check(!status[3], "CLEAR bit 3 clears ratio_err");
        apb_write(8'h04, ratio_word(26.7));
        apb_read(8'h04, value, error);
        read_status();
        check(value == ratio_word(25.8) && status[3], "N = 26.7 refused");
        apb_write(8'h10, 32'h14);
        read_status();
        check(status[3], "CLEAR bits 2 and 4 leave ratio_err");
        apb_write(8'h10, 32'h8);
        apb_write(8'h04, 32'h19558106);
        read_status();
        check(status[3], "word 0x19558106 refused");
        apb_write(8'h10, 32'h8);
        apb_write(8'h04, 32'h19558107);
        apb_read(8'h04, value, error);
        read_status();
        check(value == 32'h19558107 && !status[3], "word 0x19558107 accepted");
        apb_write(8'h04, 32'h1A99999A);
        read_status();
        check(status[3], "word 0x1A99999A refused");
        apb_write(8'h10, 32'h8);
        apb_write(8'h04, 32'h1A999999);
        apb_read(8'h04, value, error);
        read_status();
        check(value == 32'h1A999999 && !status[3], "word 0x1A999999 accepted");
        apb_write(8'h04, 32'h39E66666);
        apb_read(8'h04, value, error);
        read_status();
        check(value == 32'h1A999999 && status[3], "a word with bit 29 set refused");
        apb_write(8'h10, 32'h8);

        // Cold start at 25.9
        expected = nearest_code(25.9);
        start(25.9, 1'b0, 6'd0);
        check(gate_openings == 6, $sformatf("six counts in the search (%0d)", gate_openings));
        check(first_gate_cycle - precharge_cycle >= 150 + 32 - 1 && first_gate_cycle < close_cycle,
              $sformatf("first count after 1 us of precharge and the settling wait (%0d cycles)",
                        first_gate_cycle - precharge_cycle));
        $display("search from the first gate to the loop close: %0d reference cycles",
                 close_cycle - first_gate_cycle);
        expect_lock("N 25.9", expected);
        $display("lock %0d reference cycles after the loop closed", lock_cycle - close_cycle);
        apb_read(8'h14, value, error);
        $display("last count %0d", value);
        repeat (3000) @(posedge ref_clk);
        mean = real'(modulus_sum) / real'(modulus_count);
        check(modulus_count > 2000 && (mean - 25.9) < 0.003 && (25.9 - mean) < 0.003,
              $sformatf("mean modulus %.4f over %0d cycles", mean, modulus_count));

        // Nearest band: target 30% and 70% of a step above code 20
        start((vco_hz(20, 0.6) + 0.3 * vco_step_hz) / (2.0 * ReferenceHz), 1'b0, 6'd0);
        expect_lock("30% above code 20", 20);
        start((vco_hz(20, 0.6) + 0.7 * vco_step_hz) / (2.0 * ReferenceHz), 1'b0, 6'd0);
        expect_lock("70% above code 20", 21);

        // Top code below the target at 0.6 V but reachable at 0.75 V
        vco_base_hz = 7.98e9 - 63 * vco_step_hz - 0.15 * vco_gain_hz;
        start(26.6, 1'b0, 6'd0);
        expect_lock("top edge", 63);

        // Monitor trip at the top code ends in failure
        for (int index = 0; index < 400 && !cal_fail; index++) begin
            drift_hz = drift_hz - 0.1e6;
            repeat (60) @(posedge ref_clk);
        end
        check(cal_fail === 1'b1 && locked === 1'b0, "monitor trip at code 63 reports failure");
        repeat (40) @(posedge ref_clk);
        read_status();
        check(status[2] && status[19:16] == 4'd6, $sformatf("STATUS cal_fail and state Fail (%h)", status));
        drift_hz = 0.0;

        // Target out of reach: vtune stays above the monitor at code 63
        vco_base_hz = 7.98e9 - 63 * vco_step_hz - 0.5 * vco_gain_hz;
        start(26.6, 1'b0, 6'd0);
        check(band == 6'd63, "unreachable target ends the search at 63");
        wait_for(WatchFail, 1'b1, 1600, cycles);
        check(cycles > 256 && cycles < 1000, $sformatf("failure at the end code after the monitor (%0d cycles)", cycles));
        check(locked === 1'b0, "no lock out of reach");
        repeat (40) @(posedge ref_clk);
        read_status();
        check(status[2] && status[19:16] == 4'd6, $sformatf("STATUS cal_fail after the trip (%h)", status));
        apb_write(8'h10, 32'h4);
        read_status();
        check(!status[2], "CLEAR bit 2 clears cal_fail");

        // No lock in range: lock time-out
        vco_base_hz = 7.37e9;
        kick = 1'b1;
        start(25.9, 1'b0, 6'd0);
        wait_for(WatchFail, 1'b1, 1600, cycles);
        check(cycles >= 1495 && cycles <= 1505, $sformatf("lock time-out after 1500 cycles (%0d)", cycles));
        kick = 1'b0;

        // Lock that comes and goes: 100 cycles inside the window and 200 outside. Each
        // lock lasts about 40 cycles, and the time-out counts only the cycles without
        // lock since the close, about 260 of every 300, so Fail comes after about 1730.
        start(25.9, 1'b0, 6'd0);
        locks_seen = 0;
        flicker = 1'b1;
        wait_for(WatchFail, 1'b1, 3000, cycles);
        flicker = 1'b0;
        @(posedge ref_clk);
        kick = 1'b0;
        $display("time-out through %0d locks after %0d cycles", locks_seen, cycles);
        check(cycles >= 1600 && cycles <= 1900 && locks_seen >= 4,
              $sformatf("time-out through %0d locks after %0d cycles", locks_seen, cycles));

        // Bottom code above the target at 0.6 V: code 0 is counted
        vco_base_hz = 2.0 * 25.335 * ReferenceHz + 0.2 * vco_step_hz;
        start(25.335, 1'b0, 6'd0);
        check(gate_openings == 7, $sformatf("code 0 counted after six fast trials (%0d)", gate_openings));
        expect_lock("bottom edge", 0);
        vco_base_hz = 2.0 * 25.335 * ReferenceHz - 0.7 * vco_step_hz;
        start(25.335, 1'b0, 6'd0);
        check(gate_openings == 7, "code 0 counted again");
        expect_lock("between codes 0 and 1", 1);

        // Drift: the monitor steps the band up and down
        vco_base_hz = 7.37e9;
        expected = nearest_code(25.9);
        start(25.9, 1'b0, 6'd0);
        expect_lock("before drift", expected);
        apb_write(8'h10, 32'h10);
        for (int index = 0; index < 400 && band == 6'(expected); index++) begin
            drift_hz = drift_hz - 0.1e6;
            repeat (60) @(posedge ref_clk);
        end
        check(band == 6'(expected + 1), "monitor above 0.85 V steps the band up");
        check(locked === 1'b0, "locked drops on the band step");
        wait_for(WatchLocked, 1'b1, 2000, cycles);
        check(cycles >= 0 && vtune < 0.8, $sformatf("relocked after the step, vtune %.3f", vtune));
        repeat (40) @(posedge ref_clk);
        read_status();
        check(status[4] && !status[2], $sformatf("STATUS band_stepped (%h)", status));
        for (int index = 0; index < 800 && band == 6'(expected + 1); index++) begin
            drift_hz = drift_hz + 0.1e6;
            repeat (60) @(posedge ref_clk);
        end
        check(band == 6'(expected), "monitor below 0.35 V steps the band down");
        wait_for(WatchLocked, 1'b1, 2000, cycles);
        check(cycles >= 0 && vtune > 0.4, $sformatf("relocked after the step down, vtune %.3f", vtune));
        drift_hz = 0.0;

        // Loss of lock after four cycles outside the window, then relock. The detector's
        // pulses follow the window from the next reference edge, and locked follows the
        // fourth or 64th cycle by three more.
        repeat (100) @(posedge ref_clk);
        kick = 1'b1;
        wait_for(WatchLocked, 1'b0, 20, cycles);
        check(cycles == 1 + 4 + 3, $sformatf("lock lost %0d cycles after leaving the window", cycles));
        kick = 1'b0;
        wait_for(WatchLocked, 1'b1, 200, cycles);
        check(cycles == 1 + 64 + 3, $sformatf("lock back %0d cycles after entering the window", cycles));

        // A band that the loop cannot hold right after the close is stepped before lock
        start(25.9, 1'b0, 6'd0);
        drift_hz = -(1.05 - lock_voltage) * vco_gain_hz;
        wait_for(WatchLocked, 1'b1, 1500, cycles);
        check(cycles >= 0 && band == 6'(expected + 1),
              $sformatf("monitor trip before lock steps the band (band %0d, %0d cycles)", band, cycles));
        drift_hz = 0.0;

        // Enable dropped during the search, then raised again: a whole new search
        apb_write(8'h00, 32'h0);
        repeat (8) @(posedge ref_clk);
        gate_openings = 0;
        apb_write(8'h00, 32'h1);
        while (gate_openings < 2) @(posedge ref_clk);
        apb_write(8'h00, 32'h0);
        repeat (20) @(posedge ref_clk);
        gate_openings = 0;
        apb_write(8'h00, 32'h1);
        wait_for(WatchPre, 1'b1, 1000, cycles);
        wait_for(WatchPre, 1'b0, 3000, cycles);
        check(cycles >= 0 && gate_openings == 6, $sformatf("search restarted after a drop of enable (%0d counts)",
                                                           gate_openings));
        expect_lock("restart", expected);

        // A RATIO write while running waits for the next start
        apb_write(8'h04, ratio_word(26.2));
        repeat (50) @(posedge ref_clk);
        check(dut.ratio == 29'(ratio_word(25.9)), "running ratio unchanged by a write");

        // Band override skips the search
        start(25.9, 1'b1, 6'(expected - 1));
        check(gate_openings == 0, "override makes no count");
        expect_lock("override", expected - 1);
        check(dut.ratio == 29'(ratio_word(25.9)), "new ratio taken at the start");

        // Enable falling returns to idle
        apb_write(8'h00, 32'h0);
        repeat (8) @(posedge ref_clk);
        check(en === 1'b0 && pre === 1'b0 && locked === 1'b0 && p === 4'd0,
              "disable turns off the analog part and holds the MMD");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "sawquell_logic testbench failed");
        $finish;
    end

endmodule
