// Several conversion controls on one clock, for benches that co-simulate more than one channel.
`timescale 1ns / 1ps

module tabrel_bank #(
    parameter int CHANNELS = 1
) (
    input  logic                    clk,
    input  logic [CHANNELS-1:0]     rst_n,
    input  logic [8*CHANNELS-1:0]   gain,
    input  logic [8*CHANNELS-1:0]   osr,
    input  logic [CHANNELS-1:0]     shunt,
    input  logic [CHANNELS-1:0]     d,
    input  logic [CHANNELS-1:0]     over,
    output logic [7*CHANNELS-1:0]   phase,    // int_on rstwe_n rstp_n az_n up dn stb, channel 0 last
    output logic [8*CHANNELS-1:0]   code,
    output logic [CHANNELS-1:0]     ready,
    output logic [CHANNELS-1:0]     ovr
);

    // ngspice's Icarus bridge runs one simulator a process, so every channel of a bench
    // lives in this one module.
    for (genvar k = 0; k < CHANNELS; k++) begin : channel
        tabrel_control control (
            .clk     (clk),
            .rst_n   (rst_n[k]),
            .gain    (gain[8*k +: 8]),
            .osr     (osr[8*k +: 8]),
            .shunt   (shunt[k]),
            .d       (d[k]),
            .over    (over[k]),
            .int_on  (phase[7*k + 6]),
            .rstwe_n (phase[7*k + 5]),
            .rstp_n  (phase[7*k + 4]),
            .az_n    (phase[7*k + 3]),
            .up      (phase[7*k + 2]),
            .dn      (phase[7*k + 1]),
            .stb     (phase[7*k + 0]),
            .code    (code[8*k +: 8]),
            .ready   (ready[k]),
            .ovr     (ovr[k])
        );
    end

endmodule
