// Flip-flop chain that brings an asynchronous level into the clk domain
module sawquell_sync #(
    parameter int Width = 1,
    parameter int Stages = 2,
    parameter logic [Width-1:0] ResetValue = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [Width-1:0] d,
    output logic [Width-1:0] q
);

    logic [Width-1:0] chain [Stages];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int stage = 0; stage < Stages; stage++) chain[stage] <= ResetValue;
        end else begin
            chain[0] <= d;
            for (int stage = 1; stage < Stages; stage++) chain[stage] <= chain[stage - 1];
        end
    end

    assign q = chain[Stages - 1];

endmodule
