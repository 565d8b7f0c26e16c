// Conversion control and counting decimator of the Tabrel channel.
`timescale 1ns / 1ps

module tabrel_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] gain,      // G - 1
    input  logic [7:0] osr,       // OSR - 1
    input  logic       shunt,
    input  logic       d,         // comparator decision, 1 when vout is below vmid
    input  logic       over,      // window detector, 1 while vout is outside it; asynchronous
    output logic       int_on,
    output logic       rstwe_n,
    output logic       rstp_n,
    output logic       az_n,
    output logic       up,
    output logic       dn,
    output logic       stb,
    output logic [7:0] code,
    output logic       ready,
    output logic       ovr
);

    // SETTINGS OF THE RUNNING CONVERSION
    logic [7:0] gain_q, osr_q;
    logic       shunt_q;
    logic       running;

    // POSITION
    logic [7:0] period;           // dsClk period, 0 is the reset
    logic [7:0] cycle;            // clock cycle within the period
    logic [7:0] count;
    logic       in_reset;
    logic       strobe_due;       // last cycle of an integration period
    logic       toggle;

    // OVERLOAD
    // The detector's output is synchronised by two flops, so a sample read here was taken at
    // the edge before last. A sample counts only if the integrate switch was closed in the
    // cycle that it ended. The last two samples of a conversion arrive after it ended, so code,
    // ready and ovr are published two edges after the end, with those samples folded in.
    localparam logic [6:0] HOLD_CYCLES = 7'd72;  // four Rs*Cdl of a 30 kohm, 300 pF electrode
    logic       over_meta, over_sync;
    logic       int_last, int_before;            // int_on one and two cycles back
    logic       tripped;                         // WE held on vref to the end of the conversion
    logic       carried;                         // the hold before this conversion was short
    logic       holding;                         // a hold has begun since the reset
    logic [6:0] held;                            // cycles since the last hold began, saturating

    // RESULT WAITING FOR ITS LAST SAMPLES
    logic [1:0] ending;                          // conversion ended one and two edges back
    logic [7:0] result;
    logic       result_ovr;
    logic       ended_held;                      // the ended conversion already holds WE

    wire seen         = over_sync && int_before;
    wire trip_current = seen && int_last && int_on;
    wire late         = seen && !(int_last && int_on);
    wire trip_late    = late && !ended_held;

    // OSR below 4 gives no conversion
    wire valid_setting = (osr >= 8'd3);

    wire period_end     = (cycle == gain_q);
    wire conversion_end = running && period_end && (period == osr_q);
    wire start          = !running || conversion_end;

    // Position of the cycle that the coming edge opens
    logic [7:0] next_period, next_cycle;
    logic [7:0] next_gain, next_osr;
    always_comb begin
        next_gain = start ? gain : gain_q;
        next_osr  = start ? osr : osr_q;
        if (start) begin
            next_period = 8'd0;
            next_cycle  = 8'd0;
        end else if (period_end) begin
            next_period = period + 8'd1;
            next_cycle  = 8'd0;
        end else begin
            next_period = period;
            next_cycle  = cycle + 8'd1;
        end
    end

    wire next_running    = start ? valid_setting : running;
    wire next_shunt      = start ? shunt : shunt_q;
    wire decide          = running && period_end && (period != 8'd0);
    wire integrate_start = running && period_end && (period == 8'd0);
    wire next_tripped    = !start && (tripped || trip_current);

    // RISING-EDGE PHASES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_q     <= 8'd0;
            osr_q      <= 8'd0;
            shunt_q    <= 1'b0;
            running    <= 1'b0;
            period     <= 8'd0;
            cycle      <= 8'd0;
            count      <= 8'd0;
            in_reset   <= 1'b1;
            strobe_due <= 1'b0;
            toggle     <= 1'b0;
            int_on     <= 1'b0;
            rstwe_n    <= 1'b0;
            rstp_n     <= 1'b0;
            up         <= 1'b0;
            dn         <= 1'b0;
            code       <= 8'd0;
            ready      <= 1'b0;
            ovr        <= 1'b0;
            ending     <= 2'b00;
            result     <= 8'd0;
            result_ovr <= 1'b0;
            ended_held <= 1'b0;
            over_meta  <= 1'b0;
            over_sync  <= 1'b0;
            int_last   <= 1'b0;
            int_before <= 1'b0;
            tripped    <= 1'b0;
            carried    <= 1'b0;
            holding    <= 1'b0;
            held       <= 7'd0;
        end else begin
            gain_q   <= next_gain;
            osr_q    <= next_osr;
            shunt_q  <= next_shunt;
            running  <= next_running;
            period   <= next_period;
            cycle    <= next_cycle;
            toggle   <= !toggle;

            // decimator
            if (start)
                count <= 8'd0;
            if (decide && !conversion_end)
                count <= count + {7'd0, d};

            // publication two edges after the end
            ending <= {ending[0], conversion_end};
            if (conversion_end) begin
                result     <= count + {7'd0, d};
                result_ovr <= tripped || trip_current || carried;
                ended_held <= tripped || trip_current;
            end else if (trip_late) begin
                result_ovr <= 1'b1;
                ended_held <= 1'b1;
            end
            ready <= ending[1];
            if (ending[1]) begin
                code <= result;
                ovr  <= result_ovr || late;
            end

            // overload flag and hold
            over_meta  <= over;
            over_sync  <= over_meta;
            int_last   <= int_on;
            int_before <= int_last;
            tripped    <= next_tripped;
            // Every conversion whose integration resumes less than 72 cycles after the last
            // hold began is flagged, however many conversions fit in between, because Cdl has
            // not settled there. A late trip starts its hold like any other. Once integration
            // has resumed, that hold is shorter than the rule at any length, so the running
            // conversion is flagged.
            if (start)
                carried <= 1'b0;
            else if ((integrate_start && ((holding && held < HOLD_CYCLES) || trip_late))
                     || (trip_late && int_on))
                carried <= 1'b1;
            if ((trip_current && !tripped) || trip_late) begin
                holding <= 1'b1;
                held    <= 7'd1;
            end else if (holding && held != HOLD_CYCLES) begin
                held <= held + 7'd1;
            end

            // switches: the reset holds through a setting without conversion
            in_reset   <= !next_running || next_period == 8'd0;
            int_on     <= next_running && next_period != 8'd0;
            rstwe_n    <= next_running && next_period != 8'd0 && !next_tripped;
            rstp_n     <= next_running && next_period != 8'd0;
            strobe_due <= next_running && next_period != 8'd0 && next_cycle == next_gain;

            // DAC pulse in the first cycle of each integration period
            if (!next_running || next_period == 8'd0 || next_cycle != 8'd0 || next_shunt) begin
                up <= 1'b0;
                dn <= 1'b0;
            end else if (next_period == 8'd1) begin
                up <= 1'b1;
                dn <= 1'b0;
            end else begin
                up <= !d;
                dn <= d;
            end
        end
    end

    // FALLING-EDGE PHASES
    logic az_late, strobe_late, toggle_late;
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            az_late     <= 1'b1;
            strobe_late <= 1'b0;
            toggle_late <= 1'b0;
        end else begin
            az_late     <= in_reset;
            strobe_late <= strobe_due;
            toggle_late <= toggle;
        end
    end

    // Auto-zero closes half a cycle into the reset and opens on the edge that ends it.
    assign az_n = !(az_late && in_reset);

    // The strobe rises on the falling edge and falls on the next rising edge, also when
    // consecutive cycles strobe at G=1.
    assign stb = strobe_late && (toggle_late == toggle);

endmodule
