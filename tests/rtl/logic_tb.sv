// Register bench
`timescale 1ns / 1ps

module logic_tb;

    localparam time HALF_PERIOD = 50ns;
    localparam time LOAD_WIDTH = 60ns;
    localparam time TIME_LIMIT = 1ms;

    logic       sclk;
    logic       sdi;
    logic       sle;
    logic       rst_n;
    logic       sdo;
    logic [5:0] sel;
    real        inp;
    real        inn;
    real        outp;
    real        outn;
    real        atb_p;
    real        atb_n;
    real        atb_current;

    int passed = 0;
    int failed = 0;
    int overlaps = 0;
    int early = 0;
    int unknown_sel = 0;
    logic [7:0] model_shift;
    logic [5:0] held;
    realtime off_time = 0;
    realtime gap_min = 1.0e9;

    test_register dut (.*);
    ladder_model ladder (.*);

    // Drive a 15 MHz tone at 100 mV per side
    // Updates fall between the model's steps, so the source is held through each step.
    localparam real TONE_FREQUENCY = 15.0e6;
    localparam real TONE_AMPLITUDE = 0.1;
    localparam real PI = 3.141592653589793;

    initial begin
        inp = ladder.vcm;
        inn = ladder.vcm;
        #0.1ns;
        forever begin
            inp = ladder.vcm + TONE_AMPLITUDE * $sin(2.0 * PI * TONE_FREQUENCY * $realtime * 1e-9);
            inn = 2.0 * ladder.vcm - inp;
            #0.25ns;
        end
    end

    // Differential voltage of one model node
    function automatic real node_voltage(input int node);
        return ladder.node_p[node] - ladder.node_n[node];
    endfunction

    // Open bus: no node on either wire and no current
    function automatic logic bus_open();
        for (int node = 1; node <= 5; node++)
            if (abs_real(atb_p - ladder.node_p[node]) < 0.1 || abs_real(atb_n - ladder.node_n[node]) < 0.1)
                return 1'b0;
        return atb_current == 0.0;
    endfunction

    function automatic real abs_real(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Report one check
    task automatic check(input string what, input logic ok);
        if (ok === 1'b1) begin
            passed++;
            $display("  pass  %s", what);
        end else begin
            failed++;
            $display("  FAIL  %s (t = %0t, sel = %b, sdo = %b)", what, $time, sel, sdo);
        end
    endtask

    function automatic logic [5:0] expected_sel(input logic [7:0] word);
        if (word[7] && word[6:4] >= 3'd1 && word[6:4] <= 3'd6)
            return 6'b1 << (word[6:4] - 3'd1);
        return '0;
    endfunction

    // Watch every change of sel for overlap, gates on during a load and short gaps
    always @(sel) begin
        if (rst_n === 1'b1 && (^sel) === 1'bx)
            unknown_sel++;
        if ($countones(sel) > 1)
            overlaps++;
        if (sle === 1'b1 && sel !== '0)
            early++;
        if (sel === '0)
            off_time = $realtime;
        else if ((^sel) !== 1'bx && $realtime - off_time < gap_min)
            gap_min = $realtime - off_time;
    end

    // Stop a bench that hangs
    initial begin
        #TIME_LIMIT;
        $display("  FAIL  bench did not finish within %0t", TIME_LIMIT);
        $fatal(1, "time limit");
    end

    // Clock one bit in, checking sdo just after the edge and sel throughout
    task automatic clock_bit(input logic bit_in, inout logic sdo_ok, inout logic held_ok);
        sdi = bit_in;
        #(HALF_PERIOD - 10ns);
        sclk = 1'b1;
        model_shift = {model_shift[6:0], bit_in};
        #10ns;
        if (sdo !== model_shift[7])
            sdo_ok = 1'b0;
        if (sel !== held)
            held_ok = 1'b0;
        #(HALF_PERIOD);
        sclk = 1'b0;
    endtask

    // Shift one word in, MSB first
    task automatic shift_word(input logic [7:0] word);
        logic sdo_ok = 1'b1;
        logic held_ok = 1'b1;
        for (int i = 7; i >= 0; i--)
            clock_bit(word[i], sdo_ok, held_ok);
        check($sformatf("sdo follows the shift register, word %b", word), sdo_ok);
        check("sel held while shifting", held_ok);
    endtask

    // Pulse sle and check the gap and the selection that follows
    task automatic strobe(input logic [5:0] want);
        #20ns;
        sle = 1'b1;
        #1ns;
        check("every sel low just after sle rises", sel === '0);
        #(LOAD_WIDTH - 1ns);
        check("every sel low while sle is high", sel === '0);
        check("bus open while sle is high", bus_open());
        sle = 1'b0;
        #1ns;
        check($sformatf("sel = %b after sle falls", want), sel === want);
        held = want;
        #49ns;
    endtask

    // Shift a word and load it
    task automatic load_word(input logic [7:0] word);
        shift_word(word);
        strobe(expected_sel(word));
    endtask

    // Compare the bus with every node over seven periods of the tone
    // Samples fall 0.3 ns after whole nanoseconds, between the model's steps, and each task
    // ends on a whole nanosecond again.
    task automatic check_node(input int node);
        real error [1:5];
        real bus_peak = 0.0;
        real node_peak = 0.0;
        real product = 0.0;
        real common = 0.0;
        real current_peak = 0.0;
        int nearest = 1;
        real second = 1.0e9;
        for (int k = 1; k <= 5; k++)
            error[k] = 0.0;
        #0.3ns;
        for (int i = 0; i < 100; i++) begin
            real bus;
            bus = atb_p - atb_n;
            for (int k = 1; k <= 5; k++)
                if (abs_real(bus - node_voltage(k)) > error[k])
                    error[k] = abs_real(bus - node_voltage(k));
            if (abs_real(bus) > bus_peak)
                bus_peak = abs_real(bus);
            if (abs_real(node_voltage(node)) > node_peak)
                node_peak = abs_real(node_voltage(node));
            if (abs_real(atb_current) > current_peak)
                current_peak = abs_real(atb_current);
            product += bus * node_voltage(node);
            common += (atb_p + atb_n) / 2.0 / 100.0;
            #5ns;
        end
        for (int k = 2; k <= 5; k++)
            if (error[k] < error[nearest])
                nearest = k;
        for (int k = 1; k <= 5; k++)
            if (k != nearest && error[k] < second)
                second = error[k];
        check($sformatf("node %0d swings %0.1f mV on the model", node, 1e3 * node_peak), node_peak > 0.02);
        check($sformatf("bus amplitude %0.1f mV against node %0d", 1e3 * bus_peak, node),
            node_peak > 0.0 && abs_real(bus_peak / node_peak - 1.0) < 0.01);
        check($sformatf("bus in phase with node %0d", node), product > 0.0);
        check($sformatf("bus follows node %0d within %0.3f mV", node, 1e3 * error[node]), error[node] < 0.01 * node_peak);
        check($sformatf("node %0d is the nearest of the five, next %0.1f mV away", nearest, 1e3 * second),
            nearest == node && second > 0.1 * node_peak);
        check($sformatf("bus common mode %0.3f V at VCM", common), abs_real(common - ladder.vcm) < 0.05);
        check("no current on the bus", current_peak == 0.0);
        #0.7ns;
    endtask

    // Bias copy on the bus, with no node on either wire
    task automatic check_bias_copy();
        logic clear = 1'b1;
        #0.3ns;
        for (int i = 0; i < 100; i++) begin
            for (int node = 1; node <= 5; node++)
                if (abs_real(atb_p - ladder.node_p[node]) < 0.1 || abs_real(atb_n - ladder.node_n[node]) < 0.1)
                    clear = 1'b0;
            #5ns;
        end
        check($sformatf("bias copy on the bus, %0.1f uA", 1e6 * atb_current),
            atb_current > 0.0 && atb_current == ladder.bias_copy);
        check("no node on the bus with the bias copy", clear);
        #0.7ns;
    endtask

    // Bus open over seven periods of the tone
    task automatic check_open(input string why);
        logic open = 1'b1;
        #0.3ns;
        for (int i = 0; i < 100; i++) begin
            if (!bus_open())
                open = 1'b0;
            #5ns;
        end
        check($sformatf("bus open, %s", why), open);
        #0.7ns;
    endtask

    initial begin
        $display("register bench");

        // Reset with unknown inputs
        sclk = 1'bx;
        sdi = 1'bx;
        sle = 1'bx;
        rst_n = 1'b0;
        #30ns;
        $display("reset with unknown inputs");
        check("no unknown output in reset", (^{sdo, sel}) !== 1'bx);
        check("every output low in reset", {sdo, sel} === 7'b0);
        sclk = 1'b0;
        sdi = 1'b0;
        sle = 1'b0;
        #20ns;
        rst_n = 1'b1;
        #20ns;
        check("no unknown output after reset", (^{sdo, sel}) !== 1'bx);
        model_shift = '0;
        held = '0;

        // Shift every node field with the enable set and clear
        // The low nibble changes from word to word, because it must not reach sel.
        for (int enable = 1; enable >= 0; enable--) begin
            for (int code = 0; code <= 7; code++) begin
                logic [7:0] word;
                word = {1'(enable), 3'(code), 4'((code * 5 + enable * 3) % 16)};
                $display("word %b: enable %0d, node field %0d", word, enable, code);
                load_word(word);
            end
        end

        // Select a node between words that turn the bus off
        $display("node 2 after enable clear, then off again");
        load_word(8'b1010_1111);
        load_word(8'b0010_0000);

        // Clock once while sle is high
        $display("shift during the load strobe");
        shift_word(8'b1010_0000);
        #20ns;
        sle = 1'b1;
        #20ns;
        sdi = 1'b1;
        sclk = 1'b1;
        model_shift = {model_shift[6:0], 1'b1};
        #20ns;
        sclk = 1'b0;
        #20ns;
        sle = 1'b0;
        #1ns;
        check("shadow taken at the rising edge of sle", sel === 6'b000010);
        held = sel;
        #49ns;

        // Two loads with no clock between them
        $display("two loads without a clock between them");
        load_word(8'b1101_0101);
        strobe(6'b010000);
        check("sdo unchanged by the loads", sdo === model_shift[7]);
        load_word(8'b1001_0000);
        strobe(6'b000001);

        // Reset part way through a shift
        $display("reset during a shift, node 4 selected");
        load_word(8'b1100_0000);
        begin
            logic sdo_ok;
            logic held_ok;
            sdo_ok = 1'b1;
            held_ok = 1'b1;
            for (int i = 7; i >= 4; i--)
                clock_bit(1'b1, sdo_ok, held_ok);
            check("sdo and sel right before the reset", sdo_ok && held_ok);
        end
        sdi = 1'b1;
        #(HALF_PERIOD - 10ns);
        sclk = 1'b1;
        #5ns;
        rst_n = 1'b0;
        #1ns;
        check("reset clears sel at once", sel === '0);
        check("reset clears sdo at once", sdo === 1'b0);
        #(HALF_PERIOD - 6ns);
        sclk = 1'b0;
        #20ns;
        rst_n = 1'b1;
        model_shift = '0;
        held = '0;
        strobe(6'b000000);
        check("nothing of the broken word is left", sdo === 1'b0);
        $display("shift again after the reset");
        load_word(8'b1011_0110);

        // Select each node and the bias copy, then turn the bus off
        $display("test bus against the model");
        for (int code = 1; code <= 6; code++) begin
            load_word({1'b1, 3'(code), 4'(code)});
            if (code <= 5)
                check_node(code);
            else
                check_bias_copy();
        end
        load_word(8'b0011_0000);
        check_open("enable clear");
        load_word(8'b1000_0000);
        check_open("node field 0");
        load_word(8'b1111_0000);
        check_open("node field 7");

        // Break-before-make over the whole run
        $display("break-before-make");
        check("never two sel high together", overlaps == 0);
        check("no sel high while sle is high", early == 0);
        check("no unknown sel out of reset", unknown_sel == 0);
        check($sformatf("off gap before every turn-on %0.1f ns", gap_min), gap_min >= LOAD_WIDTH - 1ns);

        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $finish;
    end

endmodule
