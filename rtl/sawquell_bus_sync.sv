// Carries a multi-bit word from one clock domain to another with a toggle handshake.
// The source loads its holding register only when the last word has been taken, and
// the destination copies it only after the request toggle has passed its own
// synchroniser, so the holding register is static whenever it is sampled. Either side
// can be reset alone; the toggles realign within one round trip.
module sawquell_bus_sync #(
    parameter int Width = 8
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic [Width-1:0] source_data,

    input  logic             destination_clk,
    input  logic             destination_rst_n,
    output logic [Width-1:0] destination_data
);

    logic             request;
    logic             acknowledge;
    logic             request_seen;
    logic             acknowledge_seen;
    logic [Width-1:0] holding;

    // Source side
    sawquell_sync acknowledge_sync (
        .clk(source_clk), .rst_n(source_rst_n), .d(acknowledge), .q(acknowledge_seen)
    );

    always_ff @(posedge source_clk or negedge source_rst_n) begin
        if (!source_rst_n) begin
            request <= 1'b0;
            holding <= '0;
        end else if (acknowledge_seen == request) begin
            holding <= source_data;
            request <= !request;
        end
    end

    // Destination side
    sawquell_sync request_sync (
        .clk(destination_clk), .rst_n(destination_rst_n), .d(request), .q(request_seen)
    );

    always_ff @(posedge destination_clk or negedge destination_rst_n) begin
        if (!destination_rst_n) begin
            acknowledge      <= 1'b0;
            destination_data <= '0;
        end else if (request_seen != acknowledge) begin
            destination_data <= holding;
            acknowledge      <= request_seen;
        end
    end

endmodule
