// Lock detector on the phase detector outputs. pfd_up is sampled on the falling edge
// of ref_clk and pfd_dn on the rising edge; a reference cycle is in_window the window
// when both samples are low. Lock is declared after LockCycles cycles in a row in_window
// the window and dropped after UnlockCycles cycles in a row outside it.
module sawquell_lock_detect #(
    parameter int LockCycles = 64,
    parameter int UnlockCycles = 4
) (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic clear,
    input  logic pfd_up,
    input  logic pfd_dn,
    output logic locked
);

    localparam int CountWidth = $clog2(LockCycles + 1);

    logic                  up_sample, up_resolved;
    logic                  down_sample, down_resolved;
    logic                  in_window;
    logic [CountWidth-1:0] run_length;

    // Window samples
    // Each sample has a second flop to resolve metastability, because a pulse edge can
    // land on the sampling edge. The up sample gets half a reference cycle for it.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) up_sample <= 1'b0;
        else        up_sample <= pfd_up;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            up_resolved   <= 1'b0;
            down_sample   <= 1'b0;
            down_resolved <= 1'b0;
        end else begin
            up_resolved   <= up_sample;
            down_sample   <= pfd_dn;
            down_resolved <= down_sample;
        end
    end

    assign in_window = !up_resolved && !down_resolved;

    // Lock and loss-of-lock counts
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            locked     <= 1'b0;
            run_length <= '0;
        end else if (clear) begin
            locked     <= 1'b0;
            run_length <= '0;
        end else if (!locked) begin
            if (!in_window) begin
                run_length <= '0;
            end else if (run_length == CountWidth'(LockCycles - 1)) begin
                locked     <= 1'b1;
                run_length <= '0;
            end else begin
                run_length <= run_length + 1'b1;
            end
        end else begin
            if (in_window) begin
                run_length <= '0;
            end else if (run_length == CountWidth'(UnlockCycles - 1)) begin
                locked     <= 1'b0;
                run_length <= '0;
            end else begin
                run_length <= run_length + 1'b1;
            end
        end
    end

endmodule
