// Self-checking testbench of tabrel_control driving the real-number channel model.
`timescale 1ns / 1ps

module tabrel_logic_bench;

    localparam real PERIOD = 500.0;       // 2 MHz clock, ns
    localparam real IREF_NA = 200.0;
    localparam int  RESET_CYCLES = 20;

    // A code can sit up to one above the ideal because the last decision is counted but never
    // fed back, and the loop lag leaves up to 1.5 codes of charge either way at the end.
    localparam real BELOW = 1.5;
    localparam real ABOVE = 2.5;

    // Back to back, part of the lag charge of the conversion before is carried over (up to a
    // code on the model), so such codes get this much more on both sides.
    localparam real CARRY = 1.0;

    // With the last decision taken off and the charge left on C1 and the double layer added
    // back, the model lands within 0.015 codes of the ideal, lag and carry-over included. The
    // rest of the slack covers the time step.
    localparam real FINE = 0.05;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [7:0] gain = 8'd0;
    logic [7:0] osr = 8'd63;
    logic       shunt = 1'b0;
    logic       d, over;
    logic       int_on, rstwe_n, rstp_n, az_n, up, dn, stb;
    logic [7:0] code;
    logic       ready, ovr;
    real        iin = 0.0;

    tabrel_control control (
        .clk, .rst_n, .gain, .osr, .shunt, .d, .over,
        .int_on, .rstwe_n, .rstp_n, .az_n, .up, .dn, .stb,
        .code, .ready, .ovr
    );

    tabrel_channel_model channel (
        .int_on, .rstwe_n, .rstp_n, .az_n, .up, .dn, .stb, .iin, .d, .over
    );

    always #250 clk = !clk;

    // CHECKS
    int checks = 0;
    int failures = 0;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL at %0.0f ns: %s", $realtime, what);
        end
    endtask

    function automatic string switches();
        return $sformatf("int_on %b, rstwe_n %b, rstp_n %b, az_n %b, up %b, dn %b, stb %b",
                         int_on, rstwe_n, rstp_n, az_n, up, dn, stb);
    endfunction

    function automatic bit reset_state();
        return int_on === 1'b0 && rstwe_n === 1'b0 && rstp_n === 1'b0 && az_n === 1'b0
               && up === 1'b0 && dn === 1'b0 && stb === 1'b0;
    endfunction

    // READY AND CODE
    real ready_rise = -1.0;
    real code_change;
    int  readies = 0;

    always @(posedge ready) begin
        ready_rise = $realtime;
        readies++;
    end

    always @(negedge ready)
        if (rst_n === 1'b1)
            check($realtime - ready_rise > PERIOD - 0.5 && $realtime - ready_rise < PERIOD + 0.5,
                  $sformatf("ready was high for %0.0f ns", $realtime - ready_rise));

    // The reset clears code at once, so only changes with rst_n high are judged.
    always @(code) begin
        code_change = $realtime;
        if (rst_n === 1'b1) begin
            #1;
            check(ready === 1'b1 && ready_rise == code_change,
                  $sformatf("code changed to %0d without ready rising", code));
        end
    end

    logic last_decision;          // counted, never fed back
    always @(negedge int_on)
        last_decision = d;

    // DAC PULSES
    int pulses = 0;
    always @(posedge up) pulses++;
    always @(posedge dn) pulses++;

    // OVERLOAD REFERENCE
    // Taken from the model's vout at each of its steps. An integration is flagged where vout
    // left the window at any step while int_on was high. The control sees that step at the
    // next rising edge and holds WE from two edges after it to the end of the conversion. The
    // conversions after it are flagged wherever integration resumes less than 72 cycles after
    // the last hold began, a hold that would begin after integration resumed included.
    localparam int HOLD_MINIMUM = 72;
    bit   window_tripped = 1'b0;   // vout left the window in the running integration
    real  hold_began = 0.0;        // where WE must be held from
    bit   hold_seen = 1'b0;        // a hold has begun since the reset
    bit   carried_due = 1'b0;      // the hold before the running integration was short
    bit   flag_ended = 1'b0;       // reference flag of the integration that ended last
    bit   flag_due;                // reference flag of the conversion whose ready rose last
    real  integration_began = -1.0;
    real  integration_ended = -1.0;

    function automatic real next_edge(input real time_ns);
        return ($floor((time_ns - 0.5 * PERIOD) / PERIOD) + 1.0) * PERIOD + 0.5 * PERIOD;
    endfunction

    function automatic bit outside();
        return channel.v[channel.OUTPUT] > channel.window_high
               || channel.v[channel.OUTPUT] < channel.window_low;
    endfunction

    // two nanoseconds after each model step
    initial begin
        #7;
        forever begin
            if (rst_n === 1'b1 && int_on === 1'b1 && !window_tripped && outside()) begin
                window_tripped = 1'b1;
                hold_seen = 1'b1;
                hold_began = next_edge($realtime) + 2.0 * PERIOD;
            end
            #10;
        end
    end

    always @(negedge rst_n) begin
        window_tripped = 1'b0;
        hold_seen = 1'b0;
        carried_due = 1'b0;
        flag_ended = 1'b0;
        integration_began = -1.0;
    end

    always @(posedge int_on)
        if (rst_n === 1'b1) begin
            carried_due = hold_seen && $realtime - hold_began < HOLD_MINIMUM * PERIOD - 0.5;
            window_tripped = 1'b0;
            integration_began = $realtime;
        end

    always @(negedge int_on)
        if (rst_n === 1'b1) begin
            flag_ended = window_tripped || carried_due;
            integration_ended = $realtime;
        end

    always @(posedge ready)
        flag_due = flag_ended;

    // WE hold, at every rising edge of an integration
    always @(posedge clk) begin
        #0.5;
        if (rst_n === 1'b1 && int_on === 1'b1)
            check(rstwe_n === !(window_tripped && $realtime >= hold_began),
                  $sformatf("rstwe_n is %b during integration, the reference holds WE: %b",
                            rstwe_n, window_tripped && $realtime >= hold_began));
    end

    // RESET STATE WATCH
    bit holding = 1'b0;
    int strays = 0;
    always @(int_on, rstwe_n, rstp_n, az_n, up, dn, stb)
        if (holding && !reset_state())
            strays++;

    // SEQUENCES
    real started;                 // rising edge that began the running conversion

    // Holds rst_n low with the settings and input applied, then releases it on a falling edge.
    task automatic restart(input int g, input int o, input bit s, input real input_na);
        @(negedge clk);
        rst_n = 1'b0;
        gain = 8'(g - 1);
        osr = 8'(o - 1);
        shunt = s;
        iin = input_na * 1e-9;
        repeat (RESET_CYCLES) @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        started = $realtime;
    endtask

    // New settings and input while no conversion runs, taken on the next rising edge.
    task automatic resume(input int g, input int o, input real input_na);
        @(negedge clk);
        gain = 8'(g - 1);
        osr = 8'(o - 1);
        iin = input_na * 1e-9;
        @(posedge clk);
        started = $realtime;
    endtask

    // Settings for the next conversion, given in the middle of the running one.
    task automatic queue(input int g, input int o, input bit s);
        @(negedge clk);
        gain = 8'(g - 1);
        osr = 8'(o - 1);
        shunt = s;
    endtask

    // Waits for the edge that ends the running conversion, G*OSR cycles after it started, and
    // returns 1 ns after it. The next conversion starts on that edge.
    real ending = -1.0;
    task automatic await_end(input int g, input int o);
        ending = started + g * o * PERIOD;
        if ($realtime < ending + 1.0) begin
            while ($realtime < ending)
                @(posedge clk);
            #1;
        end
    endtask

    // Waits for ready, which must rise two edges after the conversion ended, and returns 1 ns
    // after that edge with the code and flag.
    localparam int LATENCY = 2;
    int flagged;                   // conversions flagged in a run after one overload
    task automatic finish(input int g, input int o, input string label, output int result,
                          output bit flag);
        bit seen = 1'b0;
        if (ending != started + g * o * PERIOD)
            await_end(g, o);
        for (int k = 0; k < LATENCY + 2 && !seen; k++) begin
            @(posedge clk);
            #1 seen = ready;
        end
        check(seen, $sformatf("%s: no ready within %0d cycles of the end", label, LATENCY + 2));
        if (seen) begin
            check(ready_rise - started == (g * o + LATENCY) * PERIOD,
                  $sformatf("%s: ready came %0.1f cycles after the start, not %0d", label,
                            (ready_rise - started) / PERIOD, g * o + LATENCY));
            check(integration_ended == ending,
                  $sformatf("%s: int_on fell %0.1f cycles before ready, not %0d", label,
                            (ready_rise - integration_ended) / PERIOD, LATENCY));
        end
        result = int'(code);
        flag = ovr;
        if (seen)
            check(flag === flag_due,
                  $sformatf("%s: ovr is %b, the reference gives %b (code %0d at OSR %0d)", label, flag,
                            flag_due, result, o));
        started = ending;
    endtask

    // One line a conversion, compared between simulators
    task automatic record(input int g, input int o, input real input_na, input int result,
                          input bit flag);
        $display("conversion %0d %0d %0.4f %0d %0d %0.3f", g, o, input_na, result, flag,
                 result - last_decision + channel.residue_codes);
    endtask

    task automatic judge(input int g, input int o, input real input_na, input int result,
                         input bit flag, input real slack, input string label);
        real exact = (o - 1) / 2.0 * (1.0 + g * input_na / IREF_NA);
        real target = exact < 0.0 ? 0.0 : (exact > o - 1 ? real'(o - 1) : exact);
        real error = result - target;
        real fine = result - last_decision + channel.residue_codes;
        record(g, o, input_na, result, flag);

        // a flagged code is the reference's business
        if (flag)
            return;
        check(error >= -BELOW - slack && error <= ABOVE + slack,
              $sformatf("%s: code %0d at G %0d, OSR %0d, %0.4f nA, ideal %0.3f, off by %0.3f",
                        label, result, g, o, input_na, target, error));

        // inside full scale the residue-corrected code follows the ideal closely
        if (exact == target)
            check(fine - target > -FINE && fine - target < FINE,
                  $sformatf("%s: residue-corrected code %0.4f at G %0d, OSR %0d, %0.4f nA, ideal %0.4f",
                            label, fine, g, o, input_na, target));

    endtask

    task automatic convert(input int g, input int o, input real input_na, input string label);
        int result;
        bit flag;
        restart(g, o, 1'b0, input_na);
        finish(g, o, label, result, flag);
        judge(g, o, input_na, result, flag, 0.0, label);
    endtask

    // Entered on the edge that stops conversions; the switches are checked from the next
    // falling edge, where the auto-zero closes, at both edges of every cycle.
    task automatic idle(input int cycles, input string label);
        int readies_then = readies;
        logic [7:0] held = code;
        @(negedge clk);
        strays = 0;
        holding = 1'b1;
        repeat (cycles) begin
            #1 check(reset_state(), $sformatf("%s: %s", label, switches()));
            @(posedge clk);
            #1 check(reset_state(), $sformatf("%s: %s", label, switches()));
            @(negedge clk);
        end
        holding = 1'b0;
        check(strays == 0, $sformatf("%s: %0d switch changes out of the reset state", label, strays));
        check(readies == readies_then && ready === 1'b0, $sformatf("%s: ready rose", label));
        check(code === held, $sformatf("%s: code moved from %0d to %0d", label, held, code));
    endtask

    // Asserts rst_n now, wherever the clock is, holds it for some cycles with the input changed,
    // and releases it on a falling edge.
    task automatic interrupt(input int cycles, input real input_na, input string label);
        int readies_then = readies;
        rst_n = 1'b0;
        #1 check(reset_state(), $sformatf("%s, at once: %s", label, switches()));
        strays = 0;
        holding = 1'b1;
        iin = input_na * 1e-9;
        repeat (cycles) begin
            @(posedge clk);
            #1 check(reset_state(), $sformatf("%s: %s", label, switches()));
            @(negedge clk);
            #1 check(reset_state(), $sformatf("%s: %s", label, switches()));
        end
        holding = 1'b0;
        check(strays == 0, $sformatf("%s: %0d switch changes out of the reset state", label, strays));
        check(readies == readies_then && ready === 1'b0, $sformatf("%s: ready rose", label));
        rst_n = 1'b1;
        @(posedge clk);
        started = $realtime;
    endtask

    // DOUBLE LAYER
    // Largest move of the potential across Cdl from its value when the watch began.
    real cdl_rest, cdl_excursion;
    bit  watching = 1'b0;

    function automatic real cdl_voltage();
        return channel.v[channel.WE] - channel.v[channel.SOLUTION];
    endfunction

    always @(posedge clk)
        if (watching && (cdl_voltage() - cdl_rest > cdl_excursion || cdl_rest - cdl_voltage() > cdl_excursion))
            cdl_excursion = cdl_voltage() > cdl_rest ? cdl_voltage() - cdl_rest : cdl_rest - cdl_voltage();

    task automatic report_cdl(input string label);
        watching = 1'b0;
        $display("cdl %s %0.2f mV", label, cdl_excursion * 1e3);
    endtask

    task automatic watch_cdl();
        cdl_rest = cdl_voltage();
        cdl_excursion = 0.0;
        watching = 1'b1;
    endtask

    // A flag is due where the excess charge alone, (|u| - 1) (OSR - 1) pulses of 100 fC on C1,
    // passes the window with a quarter in hand, and never at half of full scale or less.
    task automatic swing(input int g, input int o, input real fraction, input string label);
        real excess = ((fraction < 0.0 ? -fraction : fraction) - 1.0) * (o - 1) * 0.1;
        int result;
        bit flag;
        restart(g, o, 1'b0, fraction * IREF_NA / g);
        finish(g, o, label, result, flag);
        record(g, o, fraction * IREF_NA / g, result, flag);
        if (excess > 1.25 * 0.35)
            check(flag == 1'b1, $sformatf("%s: %0.2f of full scale at G %0d, OSR %0d left ovr clear",
                                          label, fraction, g, o));
        if (fraction <= 0.5 && fraction >= -0.5)
            check(flag == 1'b0, $sformatf("%s: %0.2f of full scale at G %0d, OSR %0d set ovr",
                                          label, fraction, g, o));
    endtask

    // STIMULUS
    int  sweep[6][2] = '{'{1, 4}, '{1, 16}, '{8, 16}, '{1, 64}, '{64, 16}, '{256, 4}};
    real swings[11] = '{-1.5, -1.26, -1.0, -0.75, -0.5, 0.0, 0.5, 0.75, 1.0, 1.26, 1.5};
    int  settings[3][2] = '{'{1, 4}, '{1, 256}, '{256, 4}};
    real fractions[5] = '{-1.0, -0.45, 0.0, 0.55, 1.0};
    real steps[8] = '{-150.0, 150.0, -150.0, 190.0, -190.0, 0.0, 100.0, -60.0};
    int  result;
    bit  flag;
    int  pulses_then;
    bit  seen;

    initial begin
        // codes against the ideal
        foreach (settings[s])
            foreach (fractions[f])
                convert(settings[s][0], settings[s][1], fractions[f] * IREF_NA / settings[s][0],
                        $sformatf("G %0d, OSR %0d", settings[s][0], settings[s][1]));

        // no conversion below OSR 4
        restart(2, 2, 1'b0, 50.0);
        idle(40, "G 2, OSR 2 from reset");

        restart(1, 64, 1'b0, 60.0);
        repeat (10) @(posedge clk);
        queue(1, 2, 1'b0);
        finish(1, 64, "conversion before OSR 2", result, flag);
        judge(1, 64, 60.0, result, flag, 0.0, "conversion before OSR 2");
        idle(40, "G 1, OSR 2 after a conversion");

        resume(1, 1, 60.0);
        idle(20, "G 1, OSR 1");

        resume(1, 16, -40.0);
        finish(1, 16, "first conversion after OSR 1", result, flag);
        judge(1, 16, -40.0, result, flag, CARRY, "first conversion after OSR 1");

        restart(4, 16, 1'b0, 20.0);
        repeat (30) @(posedge clk);
        queue(4, 3, 1'b0);
        finish(4, 16, "conversion before OSR 3", result, flag);
        judge(4, 16, 20.0, result, flag, 0.0, "conversion before OSR 3");
        idle(40, "G 4, OSR 3 after a conversion");

        // rst_n in the middle of a conversion
        restart(1, 64, 1'b0, 80.0);
        repeat (30) @(posedge clk);
        #100 check(int_on === 1'b1 && (up === 1'b1 || dn === 1'b1),
                   $sformatf("G 1 was not integrating when rst_n fell: %s", switches()));
        interrupt(7, -70.0, "rst_n during a DAC pulse at G 1");
        finish(1, 64, "conversion after rst_n at G 1", result, flag);
        judge(1, 64, -70.0, result, flag, 0.0, "conversion after rst_n at G 1");

        restart(4, 16, 1'b0, -30.0);
        seen = 1'b0;
        for (int k = 0; k < 40 && !seen; k++) begin
            @(negedge clk);
            #100 seen = stb;
        end
        check(seen, "G 4 gave no strobe to interrupt");
        interrupt(7, 35.0, "rst_n during a strobe at G 4");
        finish(4, 16, "conversion after rst_n at G 4", result, flag);
        judge(4, 16, 35.0, result, flag, 0.0, "conversion after rst_n at G 4");

        restart(1, 16, 1'b0, 120.0);
        repeat (14) @(posedge clk);
        #100 interrupt(10, 120.0, "rst_n across the end of a conversion");
        finish(1, 16, "conversion after rst_n across the end", result, flag);
        judge(1, 16, 120.0, result, flag, 0.0, "conversion after rst_n across the end");

        // shunt
        restart(1, 64, 1'b1, 0.0);
        pulses_then = pulses;
        repeat (20) @(posedge clk);
        queue(1, 64, 1'b0);
        await_end(1, 64);
        check(pulses == pulses_then && up === 1'b0 && dn === 1'b0,
              $sformatf("shunted conversion: %0d DAC pulses", pulses - pulses_then));
        iin = 120e-9;
        pulses_then = pulses;
        finish(1, 64, "shunted conversion", result, flag);
        finish(1, 64, "conversion after the shunted one", result, flag);
        judge(1, 64, 120.0, result, flag, 0.0, "conversion after the shunted one");
        check(pulses > pulses_then, "conversion after the shunted one: no DAC pulse");

        // settings changed during a conversion
        restart(1, 64, 1'b0, 30.0);
        repeat (20) @(posedge clk);
        queue(4, 32, 1'b0);
        finish(1, 64, "G 1, OSR 64 before G 4, OSR 32", result, flag);
        judge(1, 64, 30.0, result, flag, 0.0, "G 1, OSR 64 before G 4, OSR 32");

        repeat (50) @(posedge clk);
        queue(1, 16, 1'b1);
        pulses_then = pulses;
        finish(4, 32, "G 4, OSR 32 with shunt set during it", result, flag);
        judge(4, 32, 30.0, result, flag, CARRY, "G 4, OSR 32 with shunt set during it");
        check(pulses > pulses_then, "shunt set during a conversion stopped its DAC pulses");

        pulses_then = pulses;
        repeat (5) @(posedge clk);
        queue(1, 16, 1'b0);
        await_end(1, 16);
        check(pulses == pulses_then, $sformatf("shunted G 1, OSR 16: %0d DAC pulses", pulses - pulses_then));
        finish(1, 16, "shunted G 1, OSR 16", result, flag);
        finish(1, 16, "G 1, OSR 16 after shunt", result, flag);
        judge(1, 16, 30.0, result, flag, CARRY, "G 1, OSR 16 after shunt");

        // the swing, against the reference
        foreach (sweep[s])
            foreach (swings[f])
                swing(sweep[s][0], sweep[s][1], swings[f], "swing");

        // overloads, the conversions after them and the double layer meanwhile
        restart(1, 64, 1'b0, 300.0);
        watch_cdl();
        await_end(1, 64);
        report_cdl("300 nA at G 1, OSR 64");
        iin = 50e-9;
        finish(1, 64, "300 nA at G 1, OSR 64", result, flag);
        record(1, 64, 300.0, result, flag);
        check(flag == 1'b1, $sformatf("300 nA at G 1, OSR 64 gave code %0d, ovr clear", result));
        check(cdl_excursion < 0.05, $sformatf("300 nA at G 1, OSR 64 moved Cdl by %0.1f mV",
                                               cdl_excursion * 1e3));
        finish(1, 64, "50 nA after an overload", result, flag);
        judge(1, 64, 50.0, result, flag, CARRY, "50 nA after an overload");
        finish(1, 64, "50 nA, second after an overload", result, flag);
        judge(1, 64, 50.0, result, flag, CARRY, "50 nA, second after an overload");
        check(flag == 1'b0, "50 nA, second after an overload: ovr set");

        restart(4, 16, 1'b0, -75.0);
        watch_cdl();
        await_end(4, 16);
        report_cdl("-300 nA at G 4, OSR 16");
        iin = -20e-9;
        finish(4, 16, "-300 nA at G 4, OSR 16", result, flag);
        record(4, 16, -75.0, result, flag);
        check(flag == 1'b1, $sformatf("-300 nA at G 4, OSR 16 gave code %0d, ovr clear", result));
        check(cdl_excursion < 0.05, $sformatf("-300 nA at G 4, OSR 16 moved Cdl by %0.1f mV",
                                               cdl_excursion * 1e3));
        finish(4, 16, "-20 nA after an overload", result, flag);
        judge(4, 16, -20.0, result, flag, CARRY, "-20 nA after an overload");

        // +300 nA stepped in just after a strobe at G 64
        restart(64, 16, 1'b0, 0.0);
        seen = 1'b0;
        for (int k = 0; k < 64 * 4 && !seen; k++) begin
            @(negedge clk);
            #100 seen = stb;
        end
        check(seen, "G 64 gave no strobe");
        @(posedge clk);
        #300 watch_cdl();
        iin = 300e-9;
        await_end(64, 16);
        report_cdl("300 nA stepped in after a strobe at G 64");
        finish(64, 16, "300 nA stepped in after a strobe at G 64", result, flag);
        record(64, 16, 300.0, result, flag);
        check(flag == 1'b1, $sformatf("300 nA stepped in at G 64 gave code %0d, ovr clear", result));
        check(cdl_excursion < 0.05 + 300e-9 * channel.rs,
              $sformatf("300 nA stepped in at G 64 moved Cdl by %0.1f mV", cdl_excursion * 1e3));

        // 3x full scale at G 1, OSR 4, then zero input, against the reference alone. The
        // model's vout leaves the window just after the integrate switch opens here.
        restart(1, 4, 1'b0, -600.0);
        finish(1, 4, "-600 nA at G 1, OSR 4", result, flag);
        record(1, 4, -600.0, result, flag);
        await_end(1, 4);
        iin = 0.0;
        finish(1, 4, "-600 nA at G 1, OSR 4, second", result, flag);
        record(1, 4, -600.0, result, flag);
        finish(1, 4, "zero input after -600 nA at G 1, OSR 4", result, flag);
        record(1, 4, 0.0, result, flag);

        // After a trip at G 1, OSR 4, every conversion that resumes integration within 72
        // cycles of the hold is flagged, seventeen to nineteen of them as the trip falls, and the ones after are clear.
        restart(1, 4, 1'b0, 1000.0);
        finish(1, 4, "1 uA at G 1, OSR 4", result, flag);
        record(1, 4, 1000.0, result, flag);
        check(flag == 1'b1, $sformatf("1 uA at G 1, OSR 4 gave code %0d, ovr clear", result));
        iin = 0.0;
        flagged = 0;
        begin
            for (int k = 0; k < 22; k++) begin
                finish(1, 4, $sformatf("zero input %0d after 1 uA at G 1, OSR 4", k + 1), result, flag);
                judge(1, 4, 0.0, result, flag, CARRY,
                      $sformatf("zero input %0d after 1 uA at G 1, OSR 4", k + 1));
                flagged += flag;
                if (k == 0)
                    check(flag == 1'b1, "first zero input after 1 uA at G 1, OSR 4: ovr clear");
                if (k == 21)
                    check(flag == 1'b0, "zero input 22 after 1 uA at G 1, OSR 4: ovr set");
            end
            check(flagged >= 17 && flagged <= 19,
                  $sformatf("%0d zero-input conversions flagged after 1 uA at G 1, OSR 4, not 17 to 19", flagged));
        end

        // A trip in each of the last three cycles flags its own conversion. Through the
        // electrode's 1 us time constant, 8 uA stepped in on the edge that opens the cycle
        // takes vout out of the window 0.25 to 0.35 us later. G 128 resumes
        // integration more than 72 cycles after the hold, so the conversion after it is clear.
        for (int late = 3; late >= 1; late--) begin
            restart(128, 4, 1'b0, 0.0);
            repeat (128 * 4 - late - 1) @(posedge clk);
            #(PERIOD - 1.0) iin = 8e-6;
            await_end(128, 4);
            iin = 0.0;
            finish(128, 4, $sformatf("trip in cycle %0d from the end at G 128", late), result, flag);
            record(128, 4, 8000.0, result, flag);
            check(flag == 1'b1, $sformatf("trip in cycle %0d from the end at G 128 left ovr clear", late));
            finish(128, 4, $sformatf("zero input after a trip in cycle %0d from the end", late), result, flag);
            judge(128, 4, 0.0, result, flag, CARRY,
                  $sformatf("zero input after a trip in cycle %0d from the end", late));
            check(flag == 1'b0, $sformatf("zero input after a trip in cycle %0d from the end: ovr set", late));
        end

        // +300 nA ten cycles into integration at G 64, OSR 4; WE is held for the rest of the
        // conversion, far longer than 72 cycles, so the zero-input conversion after it is clear
        restart(64, 4, 1'b0, 0.0);
        finish(64, 4, "zero input before 300 nA at G 64, OSR 4", result, flag);
        judge(64, 4, 0.0, result, flag, 0.0, "zero input before 300 nA at G 64, OSR 4");
        #((64 + 10) * PERIOD - LATENCY * PERIOD - 1.0) iin = 300e-9;
        await_end(64, 4);
        iin = 0.0;
        finish(64, 4, "300 nA ten cycles into integration at G 64, OSR 4", result, flag);
        record(64, 4, 300.0, result, flag);
        check(flag == 1'b1, $sformatf("300 nA at G 64, OSR 4 gave code %0d, ovr clear", result));
        finish(64, 4, "zero input after a long hold at G 64, OSR 4", result, flag);
        judge(64, 4, 0.0, result, flag, CARRY, "zero input after a long hold at G 64, OSR 4");
        check(flag == 1'b0, "zero input after a long hold at G 64, OSR 4: ovr set");

        // back to back with the input changed at each boundary
        restart(1, 64, 1'b0, steps[0]);
        foreach (steps[k]) begin
            await_end(1, 64);
            if (k + 1 < $size(steps))
                iin = steps[k + 1] * 1e-9;
            finish(1, 64, "back to back at G 1, OSR 64", result, flag);
            judge(1, 64, steps[k], result, flag, k == 0 ? 0.0 : CARRY, "back to back at G 1, OSR 64");
        end

        restart(4, 16, 1'b0, steps[0] / 4.0);
        foreach (steps[k]) begin
            await_end(4, 16);
            if (k + 1 < $size(steps))
                iin = steps[k + 1] / 4.0 * 1e-9;
            finish(4, 16, "back to back at G 4, OSR 16", result, flag);
            judge(4, 16, steps[k] / 4.0, result, flag, k == 0 ? 0.0 : CARRY, "back to back at G 4, OSR 16");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A hung sequence must end without a summary line.
    initial begin
        #50e6;
        $fatal(1, "the bench did not finish within 50 ms");
    end

endmodule
