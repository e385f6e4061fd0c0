// Self-checking testbench for sawquell_mash111
`timescale 1ps/1ps

module tb_sawquell_mash111;

    localparam real ReferencePeriodPs = 6666.667;
    localparam real FractionScale = 16777216.0;
    localparam int Cycles = 131072;
    localparam int Startup = 8;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [28:0] ratio = 29'd0;
    logic [3:0]  p;

    int passed = 0;
    int failed = 0;

    sawquell_mash111 dut (.clk(clk), .rst_n(rst_n), .ratio(ratio), .p(p));

    always #(ReferencePeriodPs / 2.0) clk = ~clk;

    // Reference MASH 1-1-1
    // Written from the difference equations, not the register layout: with the
    // accumulators fed from the previous stage's state, y[m] = c1[m-2] + c2[m-1]
    // - c2[m-2] + c3[m] - 2 c3[m-1] + c3[m-2], and p after the fdiv edge m + 1
    // carries y[m].
    longint unsigned reference_state[3];
    int              reference_carry[3][3];  // [stage][age], age 0 is newest
    longint          last_residue[4];        // third accumulator after each step, [0] newest
    int              reference_steps;
    int              shaping_errors;

    function automatic void reference_reset();
        for (int stage = 0; stage < 3; stage++) begin
            reference_state[stage] = 0;
            for (int age = 0; age < 3; age++) reference_carry[stage][age] = 0;
        end
        for (int age = 0; age < 4; age++) last_residue[age] = 0;
        reference_steps = 0;
    endfunction

    function automatic int reference_step(longint unsigned fraction);
        longint unsigned total[3];
        longint          delayed_input;
        int              y;
        total[0] = reference_state[0] + fraction;
        total[1] = reference_state[1] + reference_state[0];
        total[2] = reference_state[2] + reference_state[1];
        for (int stage = 0; stage < 3; stage++) begin
            reference_carry[stage][2] = reference_carry[stage][1];
            reference_carry[stage][1] = reference_carry[stage][0];
            reference_carry[stage][0] = (total[stage] >= 64'd16777216) ? 1 : 0;
            reference_state[stage] = total[stage] % 64'd16777216;
        end
        y = reference_carry[0][2]
          + reference_carry[1][1] - reference_carry[1][2]
          + reference_carry[2][0] - 2 * reference_carry[2][1] + reference_carry[2][2];

        // Noise shaping: 2^24 y[m] = x[m-2] - (1 - z^-1)^3 e3[m]
        for (int age = 3; age > 0; age--) last_residue[age] = last_residue[age - 1];
        last_residue[0] = longint'(reference_state[2]);
        delayed_input = (reference_steps >= 2) ? longint'(fraction) : 0;
        if (longint'(y) * 16777216 != delayed_input - (last_residue[0] - 3 * last_residue[1]
                                                       + 3 * last_residue[2] - last_residue[3]))
            shaping_errors++;
        reference_steps++;
        return y;
    endfunction

    function automatic logic [28:0] ratio_word(real n);
        return 29'($rtoi(n * FractionScale + 0.5));
    endfunction

    task automatic check(input bit condition, input string what);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    // Reset to a new ratio, released between edges
    task automatic restart(input logic [28:0] word);
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check(p === 4'd0, "p is 0 as soon as reset is asserted");
        ratio = word;
        repeat (3) @(negedge clk);
        check(p === 4'd0, "p holds 0 through clocked reset");
        #(ReferencePeriodPs / 4.0);
        rst_n = 1'b1;
        reference_reset();
    endtask

    // Run one ratio: sequence, range and mean
    task automatic run_case(input string name, input logic [28:0] word, input real expected_n);
        int         expected_y;
        int         modulus;
        int         sequence_errors = 0;
        int         range_errors = 0;
        int         unknown_outputs = 0;
        longint     modulus_sum = 0;
        real        mean;
        real        bound;
        logic [3:0] expected_p;

        restart(word);
        shaping_errors = 0;
        expected_p = 4'(int'(word[28:24]) - 16);
        for (int edge_index = 0; edge_index < Cycles; edge_index++) begin
            @(posedge clk);
            #100;
            if ($isunknown(p)) unknown_outputs++;
            modulus = 16 + int'(p);
            if (p !== expected_p) begin
                if (sequence_errors < 5)
                    $display("  %s edge %0d: p %0d, reference %0d", name, edge_index, p, expected_p);
                sequence_errors++;
            end
            if (modulus < 22 || modulus > 30) range_errors++;
            if (edge_index >= Startup) modulus_sum += modulus;
            expected_y = reference_step(64'(word[23:0]));
            expected_p = 4'(int'(word[28:24]) + expected_y - 16);
        end

        // The running sum of y tracks the fraction to within the second difference
        // of the last accumulator, so the mean is good to 4 over the cycle count.
        mean = real'(modulus_sum) / real'(Cycles - Startup);
        bound = 4.0 / real'(Cycles - Startup) + 1.0 / FractionScale;
        $display("%-12s mean modulus %.9f, N %.9f, error %.3e (bound %.3e)",
                 name, mean, expected_n, mean - expected_n, bound);
        check(unknown_outputs == 0, {name, ": no unknown output"});
        check(sequence_errors == 0, {name, ": output matches the reference MASH"});
        check(shaping_errors == 0, {name, ": reference shapes its error by (1 - z^-1)^3"});
        check(range_errors == 0, {name, ": every modulus in 22..30"});
        check((mean - expected_n) <= bound && (expected_n - mean) <= bound, {name, ": mean modulus equals N"});
    endtask

    // Asynchronous reset in the middle of a run
    task automatic reset_mid_run();
        logic [28:0] word = ratio_word(25.9);
        int          mismatches = 0;
        int          expected_y;
        logic [3:0]  expected_p;

        restart(word);
        repeat (1000) @(posedge clk);
        #(ReferencePeriodPs / 3.0);
        rst_n = 1'b0;
        #1;
        check(p === 4'd0, "mid-run reset clears p without a clock edge");
        @(negedge clk);
        #(ReferencePeriodPs / 4.0);
        rst_n = 1'b1;
        reference_reset();
        expected_p = 4'(25 - 16);
        for (int edge_index = 0; edge_index < 2000; edge_index++) begin
            @(posedge clk);
            #100;
            if (p !== expected_p) mismatches++;
            expected_y = reference_step(64'(word[23:0]));
            expected_p = 4'(25 + expected_y - 16);
        end
        check(mismatches == 0, "sequence after a mid-run reset starts from the reset state");
    endtask

    initial begin
        rst_n = 1'b0;
        #1;
        check(p === 4'd0, "p is 0 in reset before the first clock");

        run_case("N 25.9",      ratio_word(25.9),   25.9);
        run_case("N 25.334",    ratio_word(25.334), 25.334);
        run_case("N 26.6",      ratio_word(26.6),   26.6);
        run_case("N 25.9999",   ratio_word(25.9999), 25.9999);
        run_case("N 26.0",      ratio_word(26.0),   26.0);
        run_case("N 25.5",      ratio_word(25.5),   25.5);
        run_case("fraction max", {5'd25, 24'hffffff}, 25.0 + 16777215.0 / FractionScale);
        reset_mid_run();

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "sawquell_mash111 testbench failed");
        $finish;
    end

endmodule
