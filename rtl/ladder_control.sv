// Filter control logic
`timescale 1ns / 1ps

module ladder_control (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       sle,
    input  logic       rst_n,
    output logic       sdo,
    input  logic       ref_clk,
    input  logic       pd,
    input  logic [4:0] trim_in,
    input  logic       cmp,
    output logic [4:0] code,
    output logic [5:0] sel,
    output logic       tune_enable,
    output logic       tune_reset,
    output logic       tune_sign,
    output logic       tune_integrate,
    output logic       tune_compare
);

    localparam logic [3:0] COMMAND_START = 4'b1000;
    localparam logic [3:0] COMMAND_READ = 4'b1001;
    localparam logic [3:0] COMMAND_PINS = 4'b1010;
    localparam logic [3:0] COMMAND_TUNED = 4'b1011;
    localparam logic [3:0] COMMAND_CYCLES = 4'b1100;
    localparam logic [4:0] DEFAULT_CYCLES = 5'd8;

    logic [12:0] shift_q;
    logic [12:0] shift_view;
    logic        read_toggle_q;
    logic        read_ack_q;
    logic        read_pending;
    logic [7:0]  status;

    logic        enable;
    logic [2:0]  node;
    logic        control;
    logic [3:0]  command;
    logic [5:0]  decoded;
    logic [5:0]  shadow_q;

    logic        request_q;
    logic        use_tuned_q;
    logic [4:0]  cycles_q;
    logic        busy;
    logic        tuner_rst_n;

    // Shift in, MSB first
    // A read command puts the status word under the low byte, so it leaves on sdo
    // during the next word's shift while that word comes in behind it.
    assign read_pending = read_toggle_q ^ read_ack_q;
    assign shift_view = read_pending ? {shift_q[12:8], status} : shift_q;
    assign sdo = shift_view[7];

    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift_q <= '0;
            read_ack_q <= 1'b0;
        end else begin
            shift_q <= {shift_view[11:0], sdi};
            read_ack_q <= read_toggle_q;
        end
    end

    // Decode enable, node field and command
    assign enable = shift_q[7];
    assign node = shift_q[6:4];
    assign control = enable && node == 3'd7;
    assign command = shift_q[3:0];

    always_comb begin
        decoded = '0;
        if (enable) begin
            case (node)
                3'd1: decoded = 6'b000001;
                3'd2: decoded = 6'b000010;
                3'd3: decoded = 6'b000100;
                3'd4: decoded = 6'b001000;
                3'd5: decoded = 6'b010000;
                3'd6: decoded = 6'b100000;
                default: decoded = '0;
            endcase
        end
    end

    // Load the shadow on the rising edge of sle
    // The shadow holds the decoded one-hot word, so that every output is one flop
    // behind one gate and cannot glitch when the shadow changes.
    always_ff @(posedge sle or negedge rst_n) begin
        if (!rst_n)
            shadow_q <= '0;
        else
            shadow_q <= decoded;
    end

    // Hold every gate off while sle or pd is high
    assign sel = shadow_q & ~{6{sle}} & ~{6{pd}};

    // Take control words at the rising edge of sle
    always_ff @(posedge sle or negedge rst_n) begin
        if (!rst_n) begin
            read_toggle_q <= 1'b0;
            use_tuned_q <= 1'b0;
            cycles_q <= DEFAULT_CYCLES;
        end else if (control) begin
            case (command)
                COMMAND_START: use_tuned_q <= 1'b1;
                COMMAND_READ: read_toggle_q <= ~read_toggle_q;
                COMMAND_PINS: use_tuned_q <= 1'b0;
                COMMAND_TUNED: use_tuned_q <= 1'b1;
                COMMAND_CYCLES:
                    if (shift_q[12:8] != '0)
                        cycles_q <= shift_q[12:8];
                default: ;
            endcase
        end
    end

    // Request a run by toggling against the tuner's acknowledge
    // A start while a run is busy is ignored, because a second toggle would stop the
    // gated clock in the middle of the run.
    logic ack_q;

    assign busy = request_q ^ ack_q;
    assign tuner_rst_n = rst_n & ~pd;

    always_ff @(posedge sle or negedge tuner_rst_n) begin
        if (!tuner_rst_n)
            request_q <= 1'b0;
        else if (control && command == COMMAND_START && !busy)
            request_q <= ~request_q;
    end

    // Gate ref_clk at its pin
    // The static AND keeps the latch gate itself quiet in power-down. A gate edge
    // close to a clock edge can give a runt pulse, which only the first synchroniser
    // stage sees, because every other tuner flop holds its own value while idle.
    logic ref_clk_on;
    logic tune_clk;

`ifdef SYNTHESIS
    logic pd_n;

    assign pd_n = ~pd;
    sg13g2_and2_1 ref_clk_stop (.A(ref_clk), .B(pd_n), .X(ref_clk_on));
    sg13g2_lgcp_1 ref_clk_gate (.CLK(ref_clk_on), .GATE(busy), .GCLK(tune_clk));
`else
    logic gate_latch;

    assign ref_clk_on = ref_clk & ~pd;

    always @(ref_clk_on or busy)
        if (!ref_clk_on)
            gate_latch <= busy;

    assign tune_clk = ref_clk_on & gate_latch;
`endif

    // Synchronise the request
    logic request_s1;
    logic request_s2;

    always_ff @(posedge tune_clk or negedge tuner_rst_n) begin
        if (!tuner_rst_n) begin
            request_s1 <= 1'b0;
            request_s2 <= 1'b0;
        end else begin
            request_s1 <= request_q;
            request_s2 <= request_s1;
        end
    end

    // Tuning sequencer
    // Every phase output is a flop, so the tuner's switches and the comparator's
    // clock see one edge for each change.
    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        PLUS,
        HOLD,
        MINUS,
        COMPARE
    } phase_t;

    phase_t     phase_q;
    logic [7:0] count_q;
    logic [4:0] result_q;
    logic [4:0] mask_q;
    logic       neighbour_q;
    logic [4:0] trial_q;
    logic       start_run;
    logic       finish_run;
    logic [4:0] final_code;
    logic [4:0] decided;

    logic [7:0] integrate_count;
    logic [7:0] settle_count;
    logic [7:0] first_settle_count;

    assign integrate_count = {3'b000, cycles_q} - 8'd1;
    assign settle_count = {1'b0, cycles_q, 2'b00} - 8'd1;
    assign first_settle_count = {cycles_q, 3'b000} - 8'd1;

    // Keep the trial bit when the cutoff is still below the target
    assign decided = cmp ? result_q : result_q | mask_q;

    assign start_run = phase_q == IDLE && request_s2 != ack_q;
    assign finish_run = phase_q == COMPARE && count_q == '0
        && (neighbour_q || (mask_q == 5'b00001 && decided == 5'd31));
    assign final_code = neighbour_q ? (cmp ? result_q : result_q + 5'd1) : decided;

    always_ff @(posedge tune_clk or negedge tuner_rst_n) begin
        if (!tuner_rst_n) begin
            phase_q <= IDLE;
            count_q <= '0;
            result_q <= '0;
            mask_q <= '0;
            neighbour_q <= 1'b0;
            trial_q <= '0;
            ack_q <= 1'b0;
            tune_enable <= 1'b0;
            tune_reset <= 1'b0;
            tune_sign <= 1'b0;
            tune_integrate <= 1'b0;
            tune_compare <= 1'b0;
        end else begin
            case (phase_q)
                IDLE:
                    if (start_run) begin
                        phase_q <= SETTLE;
                        count_q <= first_settle_count;
                        result_q <= '0;
                        mask_q <= 5'b10000;
                        neighbour_q <= 1'b0;
                        trial_q <= 5'b10000;
                        tune_enable <= 1'b1;
                        tune_reset <= 1'b1;
                    end

                SETTLE:
                    if (count_q == '0) begin
                        phase_q <= PLUS;
                        count_q <= integrate_count;
                        tune_reset <= 1'b0;
                        tune_sign <= 1'b1;
                        tune_integrate <= 1'b1;
                    end else begin
                        count_q <= count_q - 8'd1;
                    end

                PLUS:
                    if (count_q != '0) begin
                        count_q <= count_q - 8'd1;
                    end else if (neighbour_q) begin
                        phase_q <= HOLD;
                        count_q <= settle_count;
                        trial_q <= result_q + 5'd1;
                        tune_sign <= 1'b0;
                        tune_integrate <= 1'b0;
                    end else begin
                        phase_q <= MINUS;
                        count_q <= integrate_count;
                        tune_sign <= 1'b0;
                    end

                HOLD:
                    if (count_q == '0) begin
                        phase_q <= MINUS;
                        count_q <= integrate_count;
                        tune_integrate <= 1'b1;
                    end else begin
                        count_q <= count_q - 8'd1;
                    end

                MINUS:
                    if (count_q == '0) begin
                        phase_q <= COMPARE;
                        count_q <= 8'd1;
                        tune_integrate <= 1'b0;
                        tune_compare <= 1'b1;
                    end else begin
                        count_q <= count_q - 8'd1;
                    end

                COMPARE:
                    if (count_q != '0) begin
                        count_q <= count_q - 8'd1;
                    end else if (finish_run) begin
                        phase_q <= IDLE;
                        ack_q <= request_s2;
                        tune_enable <= 1'b0;
                        tune_compare <= 1'b0;
                    end else begin
                        phase_q <= SETTLE;
                        count_q <= settle_count;
                        result_q <= decided;
                        tune_reset <= 1'b1;
                        tune_compare <= 1'b0;
                        if (mask_q == 5'b00001) begin
                            mask_q <= '0;
                            neighbour_q <= 1'b1;
                            trial_q <= decided;
                        end else begin
                            mask_q <= mask_q >> 1;
                            trial_q <= decided | (mask_q >> 1);
                        end
                    end

                default:
                    phase_q <= IDLE;
            endcase
        end
    end

    // Keep the tuned code through power-down
    logic [4:0] tuned_q;
    logic       done_q;
    logic       valid_q;

    always_ff @(posedge tune_clk or negedge rst_n) begin
        if (!rst_n) begin
            tuned_q <= '0;
            done_q <= 1'b0;
            valid_q <= 1'b0;
        end else if (start_run) begin
            done_q <= 1'b0;
        end else if (finish_run) begin
            tuned_q <= final_code;
            done_q <= 1'b1;
            valid_q <= 1'b1;
        end
    end

    // Choose the code
    // The trial code owns the code path for the whole run. Outside a run the tuned
    // code is used only once a run has finished since reset.
    logic use_tuned;

    assign use_tuned = use_tuned_q & valid_q;
    assign code = tune_enable ? trial_q : use_tuned ? tuned_q : trim_in;
    assign status = {busy, done_q, use_tuned, tuned_q};

endmodule
