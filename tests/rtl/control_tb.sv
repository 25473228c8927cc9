// Tuning control bench
`timescale 1ns / 1ps

module control_tb;

    localparam time HALF_PERIOD = 50ns;
    localparam time LOAD_WIDTH = 60ns;
    localparam time TIME_LIMIT = 5ms;
    localparam int RUN_LIMIT_CYCLES = 800;
    localparam realtime SETTLE_REQUIRED = 750.0;
    localparam real CUTOFF_LOW = 14.4e6;
    localparam real CUTOFF_HIGH = 27.3e6;
    localparam real THRESHOLD = 8.0;
    localparam real COMPARATOR_OFFSET = 0.002;
    localparam real REPLICA_OFFSET = 0.03;
    localparam real AMBIGUOUS = 0.003;

    localparam logic [7:0] WORD_START = 8'b1111_1000;
    localparam logic [7:0] WORD_READ = 8'b1111_1001;
    localparam logic [7:0] WORD_PINS = 8'b1111_1010;
    localparam logic [7:0] WORD_TUNED = 8'b1111_1011;
    localparam logic [7:0] WORD_CYCLES = 8'b1111_1100;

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

    int passed = 0;
    int failed = 0;
    int runs = 0;
    int worst_cycles = 0;
    real worst_us = 0.0;
    int cycles = 8;

    ladder_control dut (.*);

    // Report one check
    task automatic check(input string what, input logic ok);
        if (ok === 1'b1) begin
            passed++;
            $display("  pass  %s", what);
        end else begin
            failed++;
            $display("  FAIL  %s (t = %0t, code = %0d, sel = %b)", what, $time, code, sel);
        end
    endtask

    // Stop a bench that hangs
    initial begin
        #TIME_LIMIT;
        $display("  FAIL  bench did not finish within %0t", TIME_LIMIT);
        $fatal(1, "time limit");
    end

    // Run the reference clock
    real ref_frequency = 40.0e6;
    logic ref_running = 1'b0;

    initial begin
        ref_clk = 1'b0;
        forever begin
            #(0.5e9 / ref_frequency);
            ref_clk = ref_running ? ~ref_clk : 1'b0;
        end
    end

    // Count ref_clk and gated clock edges
    int ref_edges = 0;
    int gated_edges = 0;

    always @(posedge ref_clk)
        ref_edges++;

    always @(posedge dut.tune_clk)
        gated_edges++;

    // Replica cutoff, rising by a fixed ratio per code
    real process_scale = 1.0;

    function automatic real table_cutoff(input real position);
        return CUTOFF_LOW * (CUTOFF_HIGH / CUTOFF_LOW) ** (position / 31.0);
    endfunction

    function automatic real replica_cutoff(input logic [4:0] trial);
        return process_scale * table_cutoff(real'(trial));
    endfunction

    // Integrate the replica in the middle of each reference cycle
    // The minus phase swaps the capacitor, so the ramp adds Gm (Vt - Vos) to the
    // plus phase's Gm (Vt + Vos) and the offset cancels.
    real ramp = 0.0;
    int plus_cycles = 0;
    int minus_cycles = 0;
    int window_errors = 0;
    int phase_errors = 0;
    int settle_errors = 0;
    realtime code_changed = 0;

    always @(negedge ref_clk) begin
        if (tune_reset) begin
            ramp = 0.0;
            plus_cycles = 0;
            minus_cycles = 0;
        end else if (tune_integrate) begin
            if (tune_sign) begin
                ramp += replica_cutoff(code) / ref_frequency * (1.0 + REPLICA_OFFSET);
                plus_cycles++;
            end else begin
                ramp += replica_cutoff(code) / ref_frequency * (1.0 - REPLICA_OFFSET);
                minus_cycles++;
            end
        end
    end

    // Watch the code path and the phases
    always @(code) begin
        code_changed = $realtime;
        if (tune_integrate === 1'b1)
            window_errors++;
    end

    always @(posedge tune_integrate)
        if ($realtime - code_changed < SETTLE_REQUIRED)
            settle_errors++;

    // Sample the phases between edges, because one edge may end a phase and begin the next
    always @(negedge ref_clk) begin
        if (tune_enable !== 1'b1 && (tune_reset || tune_integrate || tune_compare || tune_sign))
            phase_errors++;
        if (int'(tune_reset) + int'(tune_integrate) + int'(tune_compare) > 1)
            phase_errors++;
    end

    // Decide on the comparator's clock
    // The threshold stands for k Vt with the comparator's own offset.
    int decisions = 0;
    int unbalanced = 0;
    logic [4:0] trials [$];

    always @(posedge tune_compare) begin
        decisions++;
        if (plus_cycles != cycles || minus_cycles != cycles)
            unbalanced++;
        #10ns;
        cmp = ramp > THRESHOLD * (1.0 + COMPARATOR_OFFSET);
    end

    always @(negedge tune_compare)
        cmp = 1'b0;

    always @(posedge tune_integrate)
        if (tune_sign)
            trials.push_back(code);

    // Serial port

    logic [15:0] seen = '0;

    task automatic shift(input logic [15:0] bits, input int length);
        seen = '0;
        for (int i = length - 1; i >= 0; i--) begin
            sdi = bits[i];
            #(HALF_PERIOD - 10ns);
            seen[i] = sdo;
            sclk = 1'b1;
            #(HALF_PERIOD);
            sclk = 1'b0;
            #10ns;
        end
    endtask

    task automatic strobe();
        #20ns;
        sle = 1'b1;
        #LOAD_WIDTH;
        sle = 1'b0;
        #50ns;
    endtask

    task automatic load(input logic [7:0] word);
        shift({8'h00, word}, 8);
        strobe();
    endtask

    // Set N with a data byte ahead of the command
    task automatic set_cycles(input int value);
        shift({8'(value), WORD_CYCLES}, 16);
        strobe();
        cycles = value;
    endtask

    // Read busy, done, source and tuned code
    task automatic read_status(output logic [7:0] status);
        load(WORD_READ);
        shift(16'h0000, 8);
        status = seen[7:0];
        strobe();
    endtask

    function automatic real abs_real(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Run one tuning with the target placed at a fractional code
    task automatic tune(input real position, input real frequency, input int count);
        logic [7:0] status;
        real target;
        int want;
        int also;
        int start_edges;
        int run_cycles;
        logic finished;
        logic started = 1'b0;
        string tie;

        ref_frequency = frequency;
        if (count != cycles)
            set_cycles(count);
        target = 4.0 * ref_frequency / cycles;
        process_scale = target / table_cutoff(position);
        // Find the nearest code, and a neighbour as near within the comparator's offset
        want = 0;
        for (int c = 1; c < 32; c++)
            if (abs_real(replica_cutoff(5'(c)) - target) < abs_real(replica_cutoff(5'(want)) - target))
                want = c;
        also = -1;
        for (int c = want - 1; c <= want + 1; c += 2)
            if (c >= 0 && c < 32 && abs_real(target - (replica_cutoff(5'(c)) + replica_cutoff(5'(want))) / 2.0) < AMBIGUOUS * target)
                also = c;
        tie = "";
        if (also >= 0)
            tie = $sformatf(" or %0d", also);
        $display("run: f_ref %0.1f MHz, N %0d, target at code %0.2f, nearest %0d%s",
            1e-6 * ref_frequency, cycles, position, want, tie);

        trials.delete();
        decisions = 0;
        unbalanced = 0;
        window_errors = 0;
        settle_errors = 0;
        phase_errors = 0;
        load(WORD_START);
        start_edges = ref_edges;
        finished = 1'b0;
        for (int i = 0; i < 2 * RUN_LIMIT_CYCLES && !finished; i++) begin
            @(posedge ref_clk);
            if (tune_enable === 1'b1)
                started = 1'b1;
            else if (started)
                finished = 1'b1;
        end
        run_cycles = ref_edges - start_edges;
        runs++;
        if (ref_frequency == 40.0e6 && run_cycles > worst_cycles)
            worst_cycles = run_cycles;
        if (1e6 * run_cycles / ref_frequency > worst_us)
            worst_us = 1e6 * run_cycles / ref_frequency;
        check($sformatf("run finished in %0d ref_clk cycles (%0.2f us)", run_cycles, 1e6 * run_cycles / ref_frequency),
            finished && 1e6 * run_cycles / ref_frequency <= 20.0);
        begin
            string listed = "";
            foreach (trials[i])
                listed = {listed, $sformatf(" %0d", trials[i])};
            check($sformatf("%0d trials, codes%s", trials.size(), listed), trials.size() == 6 || trials.size() == 5);
        end
        check($sformatf("N cycles each way in every decision (%0d of %0d unbalanced)", unbalanced, decisions), unbalanced == 0);
        check("code held through every integration", window_errors == 0);
        check($sformatf("code settled before every integration (%0d short)", settle_errors), settle_errors == 0);
        check("phases one at a time and only while enabled", phase_errors == 0);

        read_status(status);
        check($sformatf("status %b: idle, done, tuned code in use", status), status[7:5] == 3'b011);
        check($sformatf("tuned code %0d, nearest %0d", status[4:0], want),
            status[4:0] == want || (also >= 0 && status[4:0] == also));
        check($sformatf("code output %0d equals the tuned code", code), code === status[4:0]);
    endtask

    // Target positions in codes, beyond both ends included
    real positions [16];

    initial
        positions = '{-2.0, 0.3, 0.6, 3.4, 7.55, 11.45, 12.7, 15.0, 16.2, 20.3, 24.8, 26.5, 29.7, 30.6, 31.0, 33.0};

    // Count gated clock edges over a quiet interval
    task automatic check_quiet(input string why, input real span);
        int edges_then;
        edges_then = gated_edges;
        #(span);
        check($sformatf("no gated clock edge %s", why), gated_edges == edges_then);
    endtask

    initial begin
        logic [7:0] status;
        logic [4:0] held_code;
        int edges;

        $display("tuning control bench");

        // Reset with unknown serial inputs and the reference running
        sclk = 1'bx;
        sdi = 1'bx;
        sle = 1'bx;
        pd = 1'b0;
        cmp = 1'b0;
        trim_in = 5'd13;
        rst_n = 1'b0;
        ref_running = 1'b1;
        #100ns;
        $display("reset");
        check("tuner idle in reset", {tune_enable, tune_reset, tune_sign, tune_integrate, tune_compare} === 5'b0);
        check("code from trim_in in reset", code === 5'd13);
        sclk = 1'b0;
        sdi = 1'b0;
        sle = 1'b0;
        #20ns;
        rst_n = 1'b1;
        #20ns;
        check("no unknown output after reset", (^{sdo, sel, code, tune_enable, tune_reset, tune_sign, tune_integrate, tune_compare}) !== 1'bx);
        check_quiet("with no run requested", 1000.0);
        read_status(status);
        check($sformatf("status %b after reset: idle, not done, pins in use", status), status[7:5] == 3'b000);
        trim_in = 5'd21;
        #10ns;
        check("code follows trim_in", code === 5'd21);
        load(WORD_TUNED);
        check("tuned code refused before any run", code === 5'd21);

        // Whole runs over the code range at 40 MHz
        $display("tuning at 40 MHz");
        foreach (positions[i]) begin
            tune(positions[i], 40.0e6, 8);
            check_quiet("between runs", 500.0);
        end

        // Other reference frequencies through N
        $display("other reference frequencies");
        tune(9.3, 20.0e6, 4);
        tune(17.6, 60.0e6, 12);
        tune(22.4, 80.0e6, 16);
        tune(5.5 + 0.2, 40.0e6, 8);

        // Choose pins and tuned code
        $display("code choice");
        held_code = code;
        trim_in = 5'd2;
        load(WORD_PINS);
        check("pins chosen", code === 5'd2);
        load(WORD_TUNED);
        check("tuned code chosen again", code === held_code);

        // Test bus unchanged and masked in power-down
        $display("power-down");
        load(8'b1011_0000);
        check("node 3 selected", sel === 6'b000100);
        pd = 1'b1;
        #1ns;
        check("every sel low in power-down", sel === '0);
        check("tuned code held in power-down", code === held_code);
        check_quiet("in power-down with ref_clk running", 2000.0);
        pd = 1'b0;
        #1ns;
        check("node 3 back after power-down", sel === 6'b000100);
        pd = 1'b1;
        load(WORD_START);
        check("start refused in power-down", tune_enable === 1'b0);
        pd = 1'b0;
        check_quiet("after power-down", 1000.0);
        check("no run after power-down", tune_enable === 1'b0);

        // Power-down in the middle of a run
        $display("power-down during a run");
        process_scale = 1.1;
        load(WORD_START);
        #3us;
        check("run under way", tune_enable === 1'b1);
        pd = 1'b1;
        #1ns;
        check("tuner idle at once in power-down",
            {tune_enable, tune_reset, tune_sign, tune_integrate, tune_compare} === 5'b0);
        check("previous tuned code back in power-down", code === held_code);
        check_quiet("after the aborted run", 2000.0);
        pd = 1'b0;
        #1us;
        check("aborted run not resumed", tune_enable === 1'b0);
        read_status(status);
        check($sformatf("status %b after the aborted run: idle, not done", status), status[7:6] == 2'b00);
        check("previous tuned code kept", status[4:0] == held_code && code === held_code);

        // A second start during a run is ignored
        $display("start during a run");
        edges = ref_edges;
        load(WORD_START);
        #2us;
        load(WORD_START);
        wait (tune_enable === 1'b0);
        check($sformatf("one run of %0d cycles", ref_edges - edges), ref_edges - edges <= RUN_LIMIT_CYCLES);
        check_quiet("after the run with two starts", 1000.0);

        // Reset restores the pins
        $display("reset after tuning");
        rst_n = 1'b0;
        #50ns;
        rst_n = 1'b1;
        trim_in = 5'd9;
        #10ns;
        check("code from trim_in after reset", code === 5'd9);
        check("selection cleared by reset", sel === '0);
        read_status(status);
        check($sformatf("status %b after reset", status), status == 8'b0000_0000);

        $display("%0d runs, longest %0d ref_clk cycles at 40 MHz, longest %0.2f us at any reference", runs, worst_cycles, worst_us);
        $display("%0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $display("run_cycles_max = %0d", worst_cycles);
        $display("run_time_max_us = %0.3f", worst_us);
        $finish;
    end

endmodule
