// Co-simulation top for sawquell_mash111 in ngspice d_cosim (not synthesised)
`timescale 1ps/1ps

module sawquell_mash111_cosim (
    input  wire [1:0] in,  // {fdiv, rst_n}
    output wire [3:0] p
);

    logic [28:0] ratio;
    real         value;

    // Ratio from the simulator arguments, +ratio=25.9 or +ratio_word=19e66666
    initial begin
        if (!$value$plusargs("ratio_word=%h", ratio)) begin
            if ($value$plusargs("ratio=%f", value)) begin
                ratio = 29'($rtoi(value * 16777216.0 + 0.5));
            end else begin
                ratio = 29'h19e66666;
                $display("sawquell_mash111_cosim: no +ratio given, using N = 25.9");
            end
        end
        $display("sawquell_mash111_cosim: ratio word %h (N = %.9f)", ratio, real'(ratio) / 16777216.0);
    end

    // Warm start: +warm=K clocks the modulator K times, 2 ps apart from 0.5 ns on,
    // so that a run started in lock does not see the modulator's start from reset.
    // p holds its reset value meanwhile, because a burst of output events stalls
    // the other co-simulated model. The deck must release reset before 0.5 ns and
    // give the first divider edge after the burst.
    logic warm_clock = 1'b0;
    logic warming = 1'b0;
    integer warm_cycles = 0;
    logic [3:0] modulus;
    initial begin
        if ($value$plusargs("warm=%d", warm_cycles)) begin
            warming = 1'b1;
            #500;
            repeat (warm_cycles) begin
                #1 warm_clock = 1'b1;
                #1 warm_clock = 1'b0;
            end
            warming = 1'b0;
        end
    end

    sawquell_mash111 mash (.clk(in[1] | warm_clock), .rst_n(in[0]), .ratio(ratio), .p(modulus));
    assign p = warming ? 4'd0 : modulus;

endmodule
