// APB register block on pclk. RATIO writes outside 25.334 to 26.600 are refused with a
// sticky error. The settings that the reference domain uses are copied to a shadow set
// only by the write that raises enable, so they stay static while the sequencer runs
// whatever software writes meanwhile.
module sawquell_regs (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // Settings for the reference domain
    output logic        enable,
    output logic        override,
    output logic [5:0]  override_band,
    output logic [28:0] ratio,

    // Status, already brought into the pclk domain
    input  logic        locked,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic [5:0]  band,
    input  logic [3:0]  state,
    input  logic [3:0]  steps,
    input  logic [15:0] count
);

    localparam logic [7:0] AddressCtrl   = 8'h00;
    localparam logic [7:0] AddressRatio  = 8'h04;
    localparam logic [7:0] AddressBand   = 8'h08;
    localparam logic [7:0] AddressStatus = 8'h0C;
    localparam logic [7:0] AddressClear  = 8'h10;
    localparam logic [7:0] AddressCount  = 8'h14;

    localparam logic [31:0] RatioLowest  = 32'h19558107;  // 25.334, rounded up
    localparam logic [31:0] RatioHighest = 32'h1A999999;  // 26.600, rounded down
    localparam logic [28:0] RatioReset   = 29'h19E66666;  // 25.9

    logic        ctrl_enable;
    logic        ctrl_override;
    logic [28:0] ratio_word;
    logic [5:0]  band_word;
    logic        ratio_err;
    logic        fail_flag;
    logic        stepped_flag;
    logic        fail_last;
    logic [3:0]  steps_last;
    logic        write;
    logic        mapped;
    logic        ratio_ok;
    logic [2:0]  clear_bits;

    assign write = psel && penable && pwrite;
    assign ratio_ok = pwdata >= RatioLowest && pwdata <= RatioHighest;
    assign clear_bits = (write && paddr == AddressClear) ? pwdata[4:2] : 3'b000;

    // Settings
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            ctrl_enable   <= 1'b0;
            ctrl_override <= 1'b0;
            ratio_word    <= RatioReset;
            band_word     <= '0;
            override      <= 1'b0;
            override_band <= '0;
            ratio         <= RatioReset;
        end else if (write) begin
            case (paddr)
                AddressCtrl: begin
                    ctrl_enable   <= pwdata[0];
                    ctrl_override <= pwdata[1];
                    if (pwdata[0] && !ctrl_enable) begin
                        override      <= pwdata[1];
                        override_band <= band_word;
                        ratio         <= ratio_word;
                    end
                end
                AddressRatio: if (ratio_ok) ratio_word <= pwdata[28:0];
                AddressBand:  band_word <= pwdata[5:0];
                default: ;
            endcase
        end
    end

    // Sticky flags
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            ratio_err    <= 1'b0;
            fail_flag    <= 1'b0;
            stepped_flag <= 1'b0;
            fail_last    <= 1'b0;
            steps_last   <= '0;
        end else begin
            fail_last  <= cal_fail;
            steps_last <= steps;

            if (write && paddr == AddressRatio && !ratio_ok) ratio_err <= 1'b1;
            else if (clear_bits[1])                          ratio_err <= 1'b0;

            if (cal_fail && !fail_last) fail_flag <= 1'b1;
            else if (clear_bits[0])     fail_flag <= 1'b0;

            if (steps != steps_last)    stepped_flag <= 1'b1;
            else if (clear_bits[2])     stepped_flag <= 1'b0;
        end
    end

    // Read back
    always_comb begin
        mapped = 1'b1;
        prdata = '0;
        case (paddr)
            AddressCtrl:   prdata = {30'b0, ctrl_override, ctrl_enable};
            AddressRatio:  prdata = {3'b0, ratio_word};
            AddressBand:   prdata = {26'b0, band_word};
            AddressStatus: prdata = {12'b0, state, 2'b0, band, 3'b0, stepped_flag, ratio_err,
                                     fail_flag, cal_done, locked};
            AddressClear:  prdata = '0;
            AddressCount:  prdata = {16'b0, count};
            default:       mapped = 1'b0;
        endcase
        if (!psel) prdata = '0;
    end

    assign enable = ctrl_enable;
    assign pready = 1'b1;
    assign pslverr = psel && penable && !mapped;

endmodule
