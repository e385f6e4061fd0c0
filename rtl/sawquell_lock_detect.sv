// Lock detector on the lock window's flags. The window cell beside the phase detector
// raises up_wide (dn_wide) when the last up (down) pulse outlasted its delay chain, that
// is when the pulses differed by more than about 1.3 to 2.5 ns, and each pulse sets its
// flag again. The flags carry no timing of ref_clk, so the clock tree's delay does not
// move the window. A reference cycle is inside the window when both synchronised flags
// are low. Lock is declared after LockCycles cycles in a row inside the window and
// dropped after UnlockCycles cycles in a row outside it.
module sawquell_lock_detect #(
    parameter int LockCycles = 64,
    parameter int UnlockCycles = 4
) (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic clear,
    input  logic up_wide,
    input  logic dn_wide,
    output logic locked
);

    localparam int CountWidth = $clog2(LockCycles + 1);

    logic                  up_seen, down_seen;
    logic                  in_window;
    logic [CountWidth-1:0] run_length;

    // Window flags
    // The flags change 2 to 4 ns after a pulse starts, at any phase of ref_clk.
    sawquell_sync #(.Width(2)) window_sync (
        .clk(ref_clk), .rst_n(rst_n), .d({up_wide, dn_wide}), .q({up_seen, down_seen})
    );

    assign in_window = !up_seen && !down_seen;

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
