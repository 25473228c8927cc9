// Ladder real-number model
`timescale 1ns / 1ps

module ladder_model #(
    // Defaults from the model bench at the typical corner, trimmed code 17
    parameter real gm = 409e-6,          // unit OTA transconductance, half circuit (S)
    parameter real go = 0.30e-6,         // unit OTA output conductance per side (S)
    parameter real gm_delay = 87.1e-12,  // unit OTA excess phase over angular frequency (s)
    parameter real c1 = 2.55e-12,        // node capacitance per side (F)
    parameter real c2 = 5.31e-12,
    parameter real c3 = 6.50e-12,
    parameter real c4 = 10.50e-12,
    parameter real c5 = 1.03e-12,        // node 5 without the output load
    parameter real lead1 = 7.3e-12,      // node voltage lead over its capacitor's (s)
    parameter real lead2 = 129e-12,
    parameter real lead3 = 131e-12,
    parameter real lead4 = 134e-12,
    parameter real lead5 = 0.6e-12,
    parameter real r_source = 200.0,     // driving stage, per side (Ohm)
    parameter real c_input = 185e-15,    // input pin capacitance per side (F)
    parameter real c_load = 1e-12,       // next stage per side (F)
    parameter real vcm = 1.645,          // common mode of every node (V)
    parameter real step = 0.5e-9,        // integration step (s)
    parameter real bias_copy = 50e-6     // bias copy current on the test bus (A)
) (
    input real inp,
    input real inn,
    input logic [5:0] sel,
    output real outp,
    output real outn,
    output real atb_p,
    output real atb_n,
    output real atb_current
);

    // Test bus levels that no node can take
    // Nodes sit near VCM, so an open bus reads -1 V and a bus with several or unknown selects -2 V.
    localparam real open_level = -1.0;
    localparam real clash_level = -2.0;

    // Node capacitances and leads
    real cap [1:5];
    real lead [1:5];

    // Pin, capacitor and node voltages per side
    real pin_p, pin_n;
    real vp [1:5], vn [1:5];
    real node_p [1:5], node_n [1:5];

    // Stage values of the integration
    real sp [1:5], sn [1:5];
    real kp [1:4][1:5], kn [1:4][1:5];

    // Unit OTAs whose outputs land on a node
    function automatic real count(input integer node);
        count = (node == 2 || node == 3) ? 2.0 : 3.0;
    endfunction

    // Half the differential voltage of every node at a stage and its rate, pins at index 0
    real level [0:5], trend [0:5];

    function automatic real pick(input integer node, input bit rate);
        pick = rate ? trend[node] : level[node];
    endfunction

    // Transconductor drive into a node, in units of Gm
    // Node k sums its OTAs with the signs and counts of the hand-written levels.
    function automatic real drive(input integer node, input bit rate);
        case (node)
            1: drive = pick(0, rate) - pick(1, rate) - pick(2, rate);
            2: drive = pick(1, rate) - pick(3, rate);
            3: drive = pick(2, rate) - pick(4, rate);
            4: drive = 2.0 * pick(3, rate) - pick(5, rate);
            default: drive = 2.0 * pick(4, rate) - pick(5, rate);
        endcase
    endfunction

    // Slopes of both sides at the stage values
    // The states are the capacitor voltages. A resistor in series with a node's capacitor makes
    // the node lead it by R C dv/dt, and the OTAs' excess phase enters as a delay, Gm (v - delay
    // dv/dt). Both are first order, with the rates taken from the node equations without them.
    task automatic slopes(input integer stage);
        real current;
        level[0] = (pin_p - pin_n) / 2.0;
        trend[0] = ((inp - inn) / 2.0 - level[0]) / (r_source * c_input);
        for (int node = 1; node <= 5; node++) level[node] = (sp[node] - sn[node]) / 2.0;
        for (int node = 1; node <= 5; node++)
            trend[node] = (gm * drive(node, 0) - count(node) * go * level[node]) / cap[node];
        for (int node = 1; node <= 5; node++) level[node] = level[node] + lead[node] * trend[node];
        for (int node = 1; node <= 5; node++) begin
            current = gm * (drive(node, 0) - gm_delay * drive(node, 1));
            kp[stage][node] = (current - count(node) * go * (sp[node] - vcm)) / cap[node];
            kn[stage][node] = (-current - count(node) * go * (sn[node] - vcm)) / cap[node];
        end
    endtask

    // Load the stage values from the nodes plus a fraction of one stage's slopes
    task automatic advance(input integer stage, input real fraction);
        for (int node = 1; node <= 5; node++) begin
            sp[node] = vp[node] + fraction * step * kp[stage][node];
            sn[node] = vn[node] + fraction * step * kn[stage][node];
        end
    endtask

    // Start every node at VCM
    initial begin
        cap[1] = c1;
        cap[2] = c2;
        cap[3] = c3;
        cap[4] = c4;
        cap[5] = c5 + c_load;
        lead[1] = lead1;
        lead[2] = lead2;
        lead[3] = lead3;
        lead[4] = lead4;
        lead[5] = lead5;
        pin_p = vcm;
        pin_n = vcm;
        for (int node = 1; node <= 5; node++) begin
            vp[node] = vcm;
            vn[node] = vcm;
        end
        update();
    end

    // Integrate one step
    // The input pole of the source resistance and pin capacitance is far faster than the step, so
    // the pins are updated exactly for a held source and the ladder by fourth-order Runge-Kutta.
    always #(step * 1e9) begin
        real settle;
        settle = 1.0 - $exp(-step / (r_source * c_input));
        pin_p = pin_p + settle * (inp - pin_p);
        pin_n = pin_n + settle * (inn - pin_n);

        advance(1, 0.0);
        slopes(1);
        advance(1, 0.5);
        slopes(2);
        advance(2, 0.5);
        slopes(3);
        advance(3, 1.0);
        slopes(4);
        for (int node = 1; node <= 5; node++) begin
            vp[node] = vp[node] + step / 6.0 * (kp[1][node] + 2.0 * kp[2][node] + 2.0 * kp[3][node] + kp[4][node]);
            vn[node] = vn[node] + step / 6.0 * (kn[1][node] + 2.0 * kn[2][node] + 2.0 * kn[3][node] + kn[4][node]);
        end
        update();
    end

    // Drive the outputs and the test bus
    // The bias copy drives atb_p as a current, with atb_n on vss, so neither wire carries a node.
    // Each node leads its capacitor by the last stage's slope.
    task automatic update;
        real bus_p, bus_n, bus_current;
        for (int node = 1; node <= 5; node++) begin
            node_p[node] = vp[node] + lead[node] * kp[4][node];
            node_n[node] = vn[node] + lead[node] * kn[4][node];
        end
        bus_p = clash_level;
        bus_n = clash_level;
        bus_current = 0.0;
        if (sel === 6'b000000) begin
            bus_p = open_level;
            bus_n = open_level;
        end else if (sel === 6'b100000) begin
            bus_p = open_level;
            bus_n = 0.0;
            bus_current = bias_copy;
        end else begin
            for (int node = 1; node <= 5; node++) begin
                if (sel === 6'b000001 << (node - 1)) begin
                    bus_p = node_p[node];
                    bus_n = node_n[node];
                end
            end
        end
        outp = node_p[5];
        outn = node_n[5];
        atb_p = bus_p;
        atb_n = bus_n;
        atb_current = bus_current;
    endtask

    always @(sel) update();

endmodule
