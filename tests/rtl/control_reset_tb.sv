// Control logic reset test
`timescale 1ns / 1ps

module control_reset_tb;

    logic       sclk;
    logic       sdi;
    logic       sle;
    logic       rst_n;
    logic       sdo;
    logic       ref_clk;
    logic       pd;
    logic [4:0] trim_in;
    logic       cmp;
    logic [4:0] code;
    logic [5:0] sel;
    logic       tune_enable;
    logic       tune_reset;
    logic       tune_sign;
    logic       tune_integrate;
    logic       tune_compare;
    int         unknowns = 0;

    ladder_control dut (.*);

    // Count unknown output bits
    task automatic count(input string when_seen);
        int found = 0;
        logic [18:0] outputs;
        outputs = {sdo, sel, code, tune_enable, tune_reset, tune_sign, tune_integrate, tune_compare};
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                found++;
        $display("%0d unknown outputs %s", found, when_seen);
        unknowns += found;
    endtask

    // Run ref_clk throughout
    initial begin
        ref_clk = 1'b0;
        forever #12.5ns ref_clk = ~ref_clk;
    end

    // Shift one control word and load it
    task automatic load(input logic [7:0] word);
        for (int i = 7; i >= 0; i--) begin
            sdi = word[i];
            #40ns;
            sclk = 1'b1;
            #50ns;
            sclk = 1'b0;
            #10ns;
        end
        #20ns;
        sle = 1'b1;
        #60ns;
        sle = 1'b0;
        #50ns;
    endtask

    initial begin
        // Hold reset with every input but the trim pins unknown
        // The code follows trim_in outside a run, so those pins are driven.
        sclk = 1'bx;
        sdi = 1'bx;
        sle = 1'bx;
        pd = 1'bx;
        cmp = 1'bx;
        trim_in = 5'd11;
        rst_n = 1'b0;
        #50ns;
        count("in reset with unknown inputs");

        // Release reset with quiet inputs
        sclk = 1'b0;
        sdi = 1'b0;
        sle = 1'b0;
        pd = 1'b0;
        cmp = 1'b0;
        #20ns;
        rst_n = 1'b1;
        #50ns;
        count("after reset");

        // Pulse the load strobe with nothing shifted in
        sle = 1'b1;
        #50ns;
        sle = 1'b0;
        #50ns;
        count("after an empty load");

        // Start a run with the comparator unknown, then reset in the middle of it
        load(8'b1111_1000);
        #2us;
        count("during a run");
        cmp = 1'bx;
        #3us;
        rst_n = 1'b0;
        #50ns;
        count("in reset during a run");
        rst_n = 1'b1;
        cmp = 1'b0;
        #1us;
        count("after reset during a run");

        // Enter and leave power-down with unknown serial inputs
        sclk = 1'bx;
        sdi = 1'bx;
        pd = 1'b1;
        #1us;
        count("in power-down");
        sclk = 1'b0;
        sdi = 1'b0;
        pd = 1'b0;
        #1us;
        count("after power-down");

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
