// MASH 1-1-1 modulator, clocked by fdiv, that sets the MMD modulus on every divider cycle.
// Each of the three 24-bit accumulators adds the registered state of the stage before it,
// so no adder waits on another. The carries are delayed to line up and combined as
// c1 z^-2 + c2 (1 - z^-1) z^-1 + c3 (1 - z^-1)^2, which gives the fraction two cycles late
// plus quantisation noise shaped by (1 - z^-1)^3. The registered output
// p = floor(N) + y - 16 (y in -3..+4, modulus 16 in reset) is ready shortly after the
// fdiv edge, and the MMD samples it for a later division cycle.
module sawquell_mash111 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [28:0] ratio,
    output logic [3:0]  p
);

    localparam int Fraction = 24;

    logic [Fraction-1:0] acc1, acc2, acc3;
    logic [Fraction:0]   sum1, sum2, sum3;
    logic [2:0]          carry1, carry2, carry3;
    logic [4:0]          integer_part;
    logic [2:0]          shifted;
    logic [3:0]          modulus_offset;

    // Accumulators
    assign sum1 = {1'b0, acc1} + {1'b0, ratio[Fraction-1:0]};
    assign sum2 = {1'b0, acc2} + {1'b0, acc1};
    assign sum3 = {1'b0, acc3} + {1'b0, acc2};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1 <= '0;
            acc2 <= '0;
            acc3 <= '0;
        end else begin
            acc1 <= sum1[Fraction-1:0];
            acc2 <= sum2[Fraction-1:0];
            acc3 <= sum3[Fraction-1:0];
        end
    end

    // Carry delay lines, [0] newest
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            carry1 <= '0;
            carry2 <= '0;
            carry3 <= '0;
        end else begin
            carry1 <= {carry1[1:0], sum1[Fraction]};
            carry2 <= {carry2[1:0], sum2[Fraction]};
            carry3 <= {carry3[1:0], sum3[Fraction]};
        end
    end

    // Recombination
    // y + 3 is a sum of non-negative terms, so the output stays in unsigned arithmetic:
    // y + 3 = c1[2] + c2[1] + (1 - c2[2]) + c3[0] + 2 (1 - c3[1]) + c3[2].
    assign shifted = 3'(carry1[2]) + 3'(carry2[1]) + 3'(!carry2[2]) + 3'(carry3[0])
                   + {1'b0, !carry3[1], 1'b0} + 3'(carry3[2]);
    assign integer_part = ratio[28:24];
    assign modulus_offset = 4'({1'b0, integer_part} + {3'b0, shifted} - 6'd19);

    // Output register, modulus 16 in reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) p <= '0;
        else        p <= modulus_offset;
    end

endmodule
