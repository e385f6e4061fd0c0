// Behavioural MMD for the loop decks, built with Verilator for d_cosim
module sawquell_mmd_model (
    input  wire [4:0] in,   // {core clock, p3, p2, p1, p0}
    output wire [1:0] out   // {divider output before its delay, ftap}
);

    parameter [4:0] START_MODULUS = 5'd26;

    // The first terminal count comes after FIRST_CYCLE core edges, about as soon as
    // the transistor divider's, and the cycle after it runs at START_MODULUS,
    // because p is still the modulator's reset value then.
    parameter [4:0] FIRST_CYCLE = 5'd8;
    reg [4:0] count = START_MODULUS - FIRST_CYCLE;
    reg [4:0] modulus = START_MODULUS;
    reg       started = 1'b0;
    reg       divided = 1'b0;
    reg       tap = 1'b0;

    always @(posedge in[4]) begin
        tap <= ~tap;
        if (count == modulus - 5'd1) begin
            count <= 5'd0;
            divided <= 1'b1;
            modulus <= started ? 5'd16 + {1'b0, in[3:0]} : START_MODULUS;
            started <= 1'b1;
        end else begin
            count <= count + 5'd1;
            if (count == 5'd7) divided <= 1'b0;
        end
    end

    assign out = {divided, tap};

endmodule
