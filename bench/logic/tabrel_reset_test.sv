// Reset test of tabrel_control in Icarus: counts output bits that are unknown after reset.
`timescale 1ns / 1ps

module tabrel_reset_test;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic [7:0] gain = 8'bx;
    logic [7:0] osr = 8'bx;
    logic       shunt = 1'bx;
    logic       d = 1'bx;
    logic       over = 1'bx;
    logic       int_on, rstwe_n, rstp_n, az_n, up, dn, stb;
    logic [7:0] code;
    logic       ready, ovr;

    tabrel_control control (
        .clk, .rst_n, .gain, .osr, .shunt, .d, .over,
        .int_on, .rstwe_n, .rstp_n, .az_n, .up, .dn, .stb,
        .code, .ready, .ovr
    );

    bit clock_on = 1'b0;
    always #250 if (clock_on) clk = !clk;

    // decisions alternate, so both pulse signs and both count paths are used
    always @(posedge stb) d <= #10 !d;

    // SAMPLING
    int samples = 0;
    int unknowns = 0;

    task automatic sample(input string moment);
        logic [17:0] outputs = {int_on, rstwe_n, rstp_n, az_n, up, dn, stb, code, ready, ovr};
        int count = 0;
        for (int k = 0; k < 18; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                count++;
        samples++;
        unknowns += count;
        if (count > 0)
            $display("UNKNOWN %s at %0.0f ns: int_on %b rstwe_n %b rstp_n %b az_n %b up %b dn %b stb %b code %b ready %b ovr %b",
                     moment, $realtime, int_on, rstwe_n, rstp_n, az_n, up, dn, stb, code, ready, ovr);
    endtask

    task automatic edges(input int cycles, input string moment);
        repeat (cycles) begin
            @(posedge clk);
            #1 sample({moment, ", rising edge"});
            @(negedge clk);
            #1 sample({moment, ", falling edge"});
        end
    endtask

    initial begin
        // reset asserted with every input unknown
        #1000 rst_n = 1'b0;
        #1 sample("reset asserted, inputs unknown");
        #400 sample("reset held, inputs unknown");

        // inputs given, clock running, reset still held
        clk = 1'b0;
        gain = 8'd0;
        osr = 8'd3;
        shunt = 1'b0;
        d = 1'b0;
        over = 1'b0;
        clock_on = 1'b1;
        edges(4, "reset held");

        // release on a falling edge, then conversions at G 1, OSR 4
        rst_n = 1'b1;
        edges(14, "after release, G 1, OSR 4");

        // G 2, OSR 5 with shunt, then a setting without conversion
        gain = 8'd1;
        osr = 8'd4;
        shunt = 1'b1;
        edges(24, "G 2, OSR 5, shunt");
        osr = 8'd1;
        edges(6, "OSR 2");

        // reset again in the middle of a conversion
        osr = 8'd7;
        shunt = 1'b0;
        edges(3, "G 2, OSR 8");
        over = 1'b1;
        edges(2, "G 2, OSR 8, detector tripped");
        #100 rst_n = 1'b0;
        #1 sample("reset asserted during a conversion");
        edges(3, "reset held during a conversion");
        over = 1'b0;
        rst_n = 1'b1;
        edges(20, "after the second release");

        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
