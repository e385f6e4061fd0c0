// Reset test for sawquell_logic: counts output bits that are ever unknown
`timescale 1ps/1ps

module tb_sawquell_logic_reset;

    localparam int OutputBits = 32 + 1 + 1 + 1 + 1 + 6 + 4 + 1 + 1 + 1;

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
    logic        count_carry = 1'b1;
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

    logic [OutputBits-1:0] outputs;
    logic [OutputBits-1:0] unknown_seen = '0;
    int                    samples = 0;

    sawquell_logic dut (.*);

    assign outputs = {prdata, pready, pslverr, en, pre, band, p, count_en, locked, cal_fail};

    // Clocks: reference 150 MHz, divider near it, APB 50 MHz
    always #3333 ref_clk = !ref_clk;
    always #3251 fdiv = !fdiv;
    always #10000 pclk = !pclk;

    // Port and bit of a position in outputs
    function automatic string bit_name(input int position);
        if (position == 0)  return "cal_fail";
        if (position == 1)  return "locked";
        if (position == 2)  return "count_en";
        if (position < 7)   return $sformatf("p[%0d]", position - 3);
        if (position < 13)  return $sformatf("band[%0d]", position - 7);
        if (position == 13) return "pre";
        if (position == 14) return "en";
        if (position == 15) return "pslverr";
        if (position == 16) return "pready";
        return $sformatf("prdata[%0d]", position - 17);
    endfunction

    task automatic sample();
        for (int bit_index = 0; bit_index < OutputBits; bit_index++) begin
            if ($isunknown(outputs[bit_index])) unknown_seen[bit_index] = 1'b1;
        end
        samples++;
    endtask

    task automatic apb_access(input logic write, input logic [7:0] address, input logic [31:0] data);
        @(posedge pclk);
        psel   <= 1'b1;
        pwrite <= write;
        paddr  <= address;
        pwdata <= data;
        @(posedge pclk);
        penable <= 1'b1;
        #1 sample();
        @(posedge pclk);
        psel    <= 1'b0;
        penable <= 1'b0;
    endtask

    initial begin
        // Reset asserted with the clocks running
        #1000;
        rst_n   = 1'b0;
        presetn = 1'b0;
        #1 sample();
        repeat (20) begin
            @(posedge ref_clk);
            #100 sample();
        end

        // Released, then the first clocks of every domain
        @(negedge ref_clk);
        rst_n = 1'b1;
        @(negedge pclk);
        presetn = 1'b1;
        #1 sample();
        repeat (200) begin
            @(posedge ref_clk);
            #100 sample();
            @(negedge ref_clk);
            #100 sample();
        end

        // Every register read back, then the sequencer started with its first states
        for (int address = 0; address <= 'h18; address += 4) apb_access(1'b0, 8'(address), 32'h0);
        apb_access(1'b1, 8'h00, 32'h1);
        repeat (2000) begin
            @(posedge ref_clk);
            #100 sample();
        end
        for (int address = 0; address <= 'h18; address += 4) apb_access(1'b0, 8'(address), 32'h0);

        $display("reset test: %0d samples of %0d output bits", samples, OutputBits);
        for (int bit_index = 0; bit_index < OutputBits; bit_index++) begin
            if (unknown_seen[bit_index]) $display("reset test: %s was unknown", bit_name(bit_index));
        end
        $display("reset_unknowns = %0d", $countones(unknown_seen));
        $display("reset test finished");
        $finish;
    end

endmodule
