// Conversions of the channel model under tabrel_control, in the sequence of the transistor benches.
`timescale 1ns / 1ps

module tabrel_model_bench;

    // SETTINGS
    // +gain and +osr are G and OSR; +first_osr is the short conversion that opens the run.
    // +iin is the input in nA, and +iinK replaces it for conversion K alone (0 is the
    // short one). +conversions is how many conversions are printed.
    int  gain_setting, osr_setting, first_osr, conversions;
    real input_na;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [7:0] gain, osr;
    logic       shunt = 1'b0;
    logic       d, over;
    logic       int_on, rstwe_n, rstp_n, az_n, up, dn, stb;
    logic [7:0] code;
    logic       ready, ovr;
    real        iin;

    tabrel_control control (
        .clk, .rst_n, .gain, .osr, .shunt, .d, .over,
        .int_on, .rstwe_n, .rstp_n, .az_n, .up, .dn, .stb,
        .code, .ready, .ovr
    );

    tabrel_channel_model channel (
        .int_on, .rstwe_n, .rstp_n, .az_n, .up, .dn, .stb, .iin, .d, .over
    );

    always #250 clk = !clk;

    function automatic real input_of(input int conversion);
        real value;
        if ($value$plusargs($sformatf("iin%0d=%%f", conversion), value))
            return value;
        return input_na;
    endfunction

    // DECISION AT THE END OF THE WINDOW
    // The next conversion takes its input on the edge that ends the window, where its reset
    // begins. ready follows two edges later.
    logic last_decision;
    int   ended = 0;
    always @(negedge int_on)
        if (rst_n === 1'b1) begin
            last_decision = d;
            ended++;
            iin = input_of(ended) * 1e-9;
        end

    int finished = 0;
    initial begin
        if (!$value$plusargs("gain=%d", gain_setting)) gain_setting = 1;
        if (!$value$plusargs("osr=%d", osr_setting)) osr_setting = 64;
        if (!$value$plusargs("first_osr=%d", first_osr)) first_osr = 4;
        if (!$value$plusargs("conversions=%d", conversions)) conversions = 2;
        if (!$value$plusargs("iin=%f", input_na)) input_na = 0.0;
        if ($value$plusargs("shunt=%d", shunt)) ;
        if (gain_setting < 1 || gain_setting > 256 || osr_setting < 1 || osr_setting > 256
            || first_osr < 1 || first_osr > 256)
            $fatal(1, "G, OSR and the first OSR must lie in 1 to 256");
        gain = 8'(gain_setting - 1);
        osr  = 8'(first_osr - 1);
        iin  = input_of(0) * 1e-9;

        // Reset with the input flowing, released on the falling edge at 5.25 us as in the decks.
        #5250 rst_n = 1'b1;
        #1250 osr = 8'(osr_setting - 1);
    end

    always @(posedge ready) begin
        #1;
        $display("conversion %0d code %0d fine %.5f ovr %0d input_na %.4f", finished, code,
                 real'(code) - real'(last_decision) + channel.residue_codes, ovr, input_of(finished));
        finished++;
        if (finished == conversions)
            $finish;
    end

    // A setting without conversion never raises ready.
    initial begin
        #(1e3 * (20.0 + 1.2 * 256.0 * 256.0 * (conversions + 1)));
        $display("no conversion ended");
        $fatal(1, "no conversion ended");
    end

endmodule
