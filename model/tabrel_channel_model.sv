// Real-number model of the Tabrel analog channel, driven by the phases of tabrel_control.
`timescale 1ns / 1ps

module tabrel_channel_model (
    input  logic int_on,
    input  logic rstwe_n,
    input  logic rstp_n,
    input  logic az_n,
    input  logic up,
    input  logic dn,
    input  logic stb,
    input  real  iin,             // Faradaic current out of the electrode into we, A
    output logic d,               // 1 when vout is below vmid
    output logic over             // window detector, 1 from vout leaving it until int_on falls
);

    // PARAMETERS, DEFAULTS AT TT
    // Every value can be replaced at run time by a plusarg of the same name (SI units).
    real iplus_mid   = 200e-9;    // +Iref at trim code 32
    real iminus_mid  = 200e-9;    // -Iref at trim code 32
    real wplus[6]    = '{0.5e-9, 1e-9, 2e-9, 4e-9, 8e-9, 16e-9};   // bit weights of the PMOS array
    real wminus[6]   = '{0.5e-9, 1e-9, 2e-9, 4e-9, 8e-9, 16e-9};   // bit weights of the NMOS array
    int  trim_p      = 32;
    int  trim_n      = 32;
    real cdl         = 100e-12;
    real rs          = 10e3;
    real rct         = 100e6;
    real c1          = 1e-12;
    real c2          = 1e-12;
    real cgate       = 200e-15;   // input device, 88u x 1.5u in weak inversion
    real cout        = 80e-15;    // cascodes, comparator input and wiring on vout
    real gm          = 70e-6;
    real dc_gain     = 38000.0;
    real rreset      = 300.0;     // WE reset path
    real rplate      = 1e3;       // C1 plate gates, 1u/2u at 0.45u, estimate; settles in ns
    real rzero       = 10e3;      // auto-zero switch, minimum size, estimate; settles in ns
    real ileak       = 0.0;       // leakage into we
    real qup         = 0.0;       // charge into we of one +Iref pulse, both edges
    real qdn         = 0.0;       // charge into we of one -Iref pulse, both edges
    real qrelease    = 0.0;       // charge into we at each release from reset
    real voffset     = 0.0;       // comparator offset, referred to vout
    real noise       = 0.0;       // input-referred current noise density, A/rtHz
    real swing_high  = 0.89;      // vout above vmid where the amplifier saturates
    real swing_low   = -0.89;     // vout below vmid where the amplifier saturates
    real window_high = 0.35;      // vout above vmid where the window detector trips
    real window_low  = -0.35;     // vout below vmid where the window detector trips
    real hold_slew   = 22.2e3;    // V/s, vout away from vmid while WE is held and C1 is in the loop
    real hold_rail   = 1.34;      // vout from vmid where that drift ends
    real clamp_delay = 40e-9;     // window trip to the WE switch through the window's latch
    int  seed        = 1;

    localparam real STEP = 10e-9; // divides the 250 ns half cycle, so edges fall between steps
    int   clamp_steps;            // clamp_delay in model steps, at least one
    logic clamp;                  // the window's latch holds WE on vref
    logic latched;                // the window's latch is set
    logic outside;                // vout outside the window while int_on is high
    int   outside_steps;          // model steps since vout left the window
    localparam real LSB_CHARGE = 200e-15;

    real iplus, iminus;

    // Each array adds or removes its bit weights against mid-scale (code 32).
    function automatic real trimmed(input logic negative, input int code);
        real current = negative ? iminus_mid : iplus_mid;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            current += (negative ? wminus[bit_index] : wplus[bit_index])
                       * (real'((code >> bit_index) & 1) - real'((32 >> bit_index) & 1));
        return current;
    endfunction

    function automatic real plusarg(input string name, input real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value))
            return value;
        return fallback;
    endfunction

    initial begin
        iplus_mid  = plusarg("iplus_mid", iplus_mid);
        iminus_mid = plusarg("iminus_mid", iminus_mid);
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            wplus[bit_index]  = plusarg($sformatf("wplus%0d", bit_index), wplus[bit_index]);
            wminus[bit_index] = plusarg($sformatf("wminus%0d", bit_index), wminus[bit_index]);
        end
        trim_p   = int'(plusarg("trim_p", trim_p));
        trim_n   = int'(plusarg("trim_n", trim_n));
        cdl      = plusarg("cdl", cdl);
        rs       = plusarg("rs", rs);
        rct      = plusarg("rct", rct);
        c1       = plusarg("c1", c1);
        c2       = plusarg("c2", c2);
        cgate    = plusarg("cgate", cgate);
        cout     = plusarg("cout", cout);
        gm       = plusarg("gm", gm);
        dc_gain  = plusarg("dc_gain", dc_gain);
        rreset   = plusarg("rreset", rreset);
        ileak    = plusarg("ileak", ileak);
        qup      = plusarg("qup", qup);
        qdn      = plusarg("qdn", qdn);
        qrelease = plusarg("qrelease", qrelease);
        voffset  = plusarg("voffset", voffset);
        noise    = plusarg("noise", noise);
        swing_high = plusarg("swing_high", swing_high);
        swing_low  = plusarg("swing_low", swing_low);
        window_high = plusarg("window_high", window_high);
        window_low  = plusarg("window_low", window_low);
        hold_slew   = plusarg("hold_slew", hold_slew);
        hold_rail   = plusarg("hold_rail", hold_rail);
        clamp_delay = plusarg("clamp_delay", clamp_delay);
        clamp_steps = (clamp_delay / STEP < 1.0) ? 1 : int'(clamp_delay / STEP);
        seed     = int'(plusarg("seed", seed));
        if (trim_p < 0 || trim_p > 63 || trim_n < 0 || trim_n > 63)
            $fatal(1, "trim codes %0d and %0d are outside 0 to 63", trim_p, trim_n);
        iplus  = trimmed(1'b0, trim_p);
        iminus = trimmed(1'b1, trim_n);
    end

    // NODES
    // we and the solution are taken from vref, the gate, the amplifier output and C1's plate
    // from vmid, which is also the amplifier's trip point after auto-zero.
    localparam int WE = 0, SOLUTION = 1, GATE = 2, OUTPUT = 3, PLATE = 4, NODES = 5;
    real v[NODES];
    real inverse[NODES][NODES];   // (C/STEP + G)^-1 of the present switch state
    logic [4:0] state, solved_state;
    logic saturated;              // vout held at a swing end
    real rail;                    // the swing end that holds it
    localparam real RAIL_CONDUCTANCE = 1e-3;
    real pending_charge;          // edge charge waiting for the next step
    logic drifting;               // vout moved by the hold drift
    real drift_sign;

    // Nodal matrix of one switch state, inverted by Gauss-Jordan elimination. A saturated
    // amplifier gives up its transconductance and holds vout at the rail.
    task automatic invert(input logic [4:0] switches);
        real a[NODES][2*NODES];
        real g_int, g_zero, g_reset, g_plate, pivot, factor;
        g_int   = switches[3] ? 1.0 / rplate : 0.0;
        g_zero  = switches[2] ? 1.0 / rzero : 0.0;
        g_reset = switches[1] ? 1.0 / rreset : 0.0;
        g_plate = switches[0] ? 1.0 / rplate : 0.0;
        for (int row = 0; row < NODES; row++)
            for (int column = 0; column < 2*NODES; column++)
                a[row][column] = (column == row + NODES) ? 1.0 : 0.0;

        // capacitors
        a[WE][WE] += (cdl + c1 + c2) / STEP;
        a[WE][SOLUTION] -= cdl / STEP;
        a[WE][PLATE] -= c1 / STEP;
        a[WE][GATE] -= c2 / STEP;
        a[SOLUTION][SOLUTION] += cdl / STEP;
        a[SOLUTION][WE] -= cdl / STEP;
        a[GATE][GATE] += (c2 + cgate) / STEP;
        a[GATE][WE] -= c2 / STEP;
        a[OUTPUT][OUTPUT] += cout / STEP;
        a[PLATE][PLATE] += c1 / STEP;
        a[PLATE][WE] -= c1 / STEP;

        // electrode
        a[WE][WE] += 1.0 / rct + g_reset;
        a[WE][SOLUTION] -= 1.0 / rct;
        a[SOLUTION][SOLUTION] += 1.0 / rct + 1.0 / rs;
        a[SOLUTION][WE] -= 1.0 / rct;

        // amplifier
        if (switches[4]) begin
            a[OUTPUT][OUTPUT] += RAIL_CONDUCTANCE;
        end else begin
            a[OUTPUT][GATE] += gm;
            a[OUTPUT][OUTPUT] += gm / dc_gain;
        end

        // switches
        a[OUTPUT][OUTPUT] += g_int + g_zero;
        a[OUTPUT][PLATE] -= g_int;
        a[PLATE][PLATE] += g_int + g_plate;
        a[PLATE][OUTPUT] -= g_int;
        a[GATE][GATE] += g_zero;
        a[GATE][OUTPUT] -= g_zero;
        a[OUTPUT][GATE] -= g_zero;

        for (int column = 0; column < NODES; column++) begin
            pivot = a[column][column];
            for (int k = 0; k < 2*NODES; k++)
                a[column][k] /= pivot;
            for (int row = 0; row < NODES; row++)
                if (row != column) begin
                    factor = a[row][column];
                    for (int k = 0; k < 2*NODES; k++)
                        a[row][k] -= factor * a[column][k];
                end
        end
        for (int row = 0; row < NODES; row++)
            for (int column = 0; column < NODES; column++)
                inverse[row][column] = a[row][column + NODES];
    endtask

    // NOISE
    // Twelve uniform draws less six give a unit normal; xorshift keeps Icarus and Verilator alike.
    logic [31:0] random_state;
    function automatic real normal();
        real sum = 0.0;
        for (int k = 0; k < 12; k++) begin
            random_state ^= random_state << 13;
            random_state ^= random_state >> 17;
            random_state ^= random_state << 5;
            sum += real'(random_state) / 4294967296.0;
        end
        return sum - 6.0;
    endfunction

    // EDGE CHARGE
    // Half of a pulse's charge leaves with each of its edges.
    always @(up)
        if ($realtime > 1.0)
            pending_charge += 0.5 * qup;
    always @(dn)
        if ($realtime > 1.0)
            pending_charge += 0.5 * qdn;
    always @(posedge az_n)
        pending_charge += qrelease;

    // TIME STEP
    // Steps fall 5 ns after the 10 ns grid, so a phase never changes on a step.
    real rhs[NODES];
    real next[NODES];
    real inode;

    task automatic solve_step();
        state = {saturated, int_on === 1'b1, az_n !== 1'b1, rstwe_n !== 1'b1 || clamp, rstp_n !== 1'b1};
        if (state !== solved_state) begin
            invert(state);
            solved_state = state;
        end
        for (int row = 0; row < NODES; row++) begin
            next[row] = 0.0;
            for (int column = 0; column < NODES; column++)
                next[row] += inverse[row][column] * (rhs[column] + (column == OUTPUT && saturated ? RAIL_CONDUCTANCE * rail : 0.0));
        end
    endtask

    initial begin
        pending_charge = 0.0;
        for (int node = 0; node < NODES; node++)
            v[node] = 0.0;
        random_state = 32'h9e3779b9 ^ seed;
        solved_state = 5'bxxxxx;
        saturated = 1'b0;
        drifting = 1'b0;
        drift_sign = 1.0;
        rail = 0.0;
        d = 1'b0;
        over = 1'b0;
        clamp = 1'b0;
        latched = 1'b0;
        outside = 1'b0;
        outside_steps = 0;
        #(STEP * 0.5e9);
        forever begin
            inode = iin + ileak + pending_charge / STEP;
            pending_charge = 0.0;
            if (up === 1'b1)
                inode += iplus;
            if (dn === 1'b1)
                inode -= iminus;
            if (noise > 0.0)
                inode += noise * normal() / $sqrt(2.0 * STEP);

            rhs[WE]       = (cdl * (v[WE] - v[SOLUTION]) + c1 * (v[WE] - v[PLATE]) + c2 * (v[WE] - v[GATE])) / STEP + inode;
            rhs[SOLUTION] = cdl * (v[SOLUTION] - v[WE]) / STEP - iin;
            rhs[GATE]     = (c2 * (v[GATE] - v[WE]) + cgate * v[GATE]) / STEP;
            rhs[OUTPUT]   = cout * v[OUTPUT] / STEP;
            rhs[PLATE]    = c1 * (v[PLATE] - v[WE]) / STEP;
            solve_step();

            // HOLD DRIFT
            // With WE held on vref and the integrate switch closed, the amplifier runs open
            // loop and vout moves away from vmid at a constant rate to a rail. The rate and rail
            // are fitted to the transistor run of bench/overload_g64.sp at tt (vout -22.2 mV/us
            // from the hold start, flat at -1.34 V from vmid after 35 us). That run went below
            // vmid only; the drift above vmid is taken as its mirror image.
            // vout(t) = vout(hold) + sign(vout(hold)) * hold_slew * t, |vout| <= hold_rail
            if (int_on === 1'b1 && (rstwe_n === 1'b0 || clamp) && rstp_n === 1'b1) begin
                if (!drifting) begin
                    drifting = 1'b1;
                    drift_sign = v[OUTPUT] < 0.0 ? -1.0 : 1.0;
                end
                rail = v[OUTPUT] + drift_sign * hold_slew * STEP;
                if (rail > hold_rail)
                    rail = hold_rail;
                if (rail < -hold_rail)
                    rail = -hold_rail;
                saturated = 1'b1;
                solve_step();
            end else if (drifting) begin
                drifting = 1'b0;
                saturated = 1'b0;
                solve_step();
            end

            // The amplifier saturates where vout passes a swing end, and comes back once its
            // own current would pull vout inside again.
            if (!drifting && !saturated && (next[OUTPUT] > swing_high || next[OUTPUT] < swing_low)) begin
                saturated = 1'b1;
                rail = next[OUTPUT] > swing_high ? swing_high : swing_low;
                solve_step();
            end else if (!drifting && saturated && (rail > 0.0) == (-gm * next[GATE] - gm / dc_gain * next[OUTPUT] < 0.0)) begin
                saturated = 1'b0;
                solve_step();
            end
            for (int node = 0; node < NODES; node++)
                v[node] = next[node];
            outside = int_on === 1'b1 && (v[OUTPUT] > window_high || v[OUTPUT] < window_low);

            // CLAMP LATCH
            // The window's latch sets as vout leaves the window and holds over high until the
            // integrate switch opens, after vout has come back. It closes the WE reset switch
            // clamp_delay after vout leaves the window (blk_window's clamp_delay_ns at the
            // corner), ahead of the control's hold, and lets go when the integrate switch opens.
            outside_steps = outside ? outside_steps + 1 : 0;
            if (int_on !== 1'b1) begin
                clamp = 1'b0;
                latched = 1'b0;
            end else begin
                if (outside)
                    latched = 1'b1;
                if (outside_steps >= clamp_steps)
                    clamp = 1'b1;
            end
            over = outside || latched;
            #(STEP * 1e9);
        end
    end

    // COMPARATOR
    always @(posedge stb)
        d <= #10 (v[OUTPUT] < voffset);

    // RESIDUE
    // Charge that entered we over the integration window and was not yet balanced by a DAC
    // pulse, on C1 and on the double layer, in codes of 200 fC, as the transistor benches take it.
    real c1_start, cdl_start;
    real residue_codes;
    always @(posedge int_on) begin
        c1_start  = v[WE] - v[PLATE];
        cdl_start = v[WE] - v[SOLUTION];
    end
    always @(negedge int_on)
        residue_codes = (c1 * (v[WE] - v[PLATE] - c1_start) + cdl * (v[WE] - v[SOLUTION] - cdl_start)) / LSB_CHARGE;

endmodule
