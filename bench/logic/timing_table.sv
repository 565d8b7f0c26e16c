// Prints the phases of the control at every clock edge of one back-to-back conversion, as an RST table.
`timescale 1ns / 1ps

module timing_table;
    logic clk = 1'b0, rst_n = 1'b0, d = 1'b0;
    logic [7:0] gain, osr;
    logic int_on, rstwe_n, rstp_n, az_n, up, dn, stb, ready, ovr;
    logic [7:0] code;
    integer edge_count;
    integer gain_value;

    tabrel_control control (.clk, .rst_n, .gain, .osr, .shunt(1'b0), .d, .over(1'b0), .int_on, .rstwe_n, .rstp_n,
                            .az_n, .up, .dn, .stb, .code, .ready, .ovr);

    always #250 clk = !clk;

    // decisions alternate so that both pulse signs show
    always @(posedge stb) d <= !d;

    task automatic row(input string edge_name);
        $display("%-6d %-7s %-6b %-9b %-8b %-6b %-4b %-4b %-5b %b",
                 edge_count, edge_name, int_on, !rstwe_n, !rstp_n, !az_n, up, dn, stb, ready);
    endtask

    initial begin
        if (!$value$plusargs("gain=%d", gain_value))
            gain_value = 1;
        gain = gain_value - 1;
        osr = 8'd3;
        edge_count = 0;
        $display(".. Written by make timing from bench/logic/timing_table.sv; do not edit.");
        $display("");
        $display("====== ======= ====== ========= ======== ====== ==== ==== ===== =======");
        $display("Cycle  Edge    int    rst_we    rst_p    az     up   dn   stb   ready");
        $display("====== ======= ====== ========= ======== ====== ==== ==== ===== =======");
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // the first conversion starts from the long reset, so the table shows the second one,
        // from the edge where the first one's window closes
        @(negedge int_on);
        #200;
        repeat (gain_value * 4 + 1) begin
            #20 row("rise");
            @(negedge clk);
            #20 row("fall");
            edge_count = edge_count + 1;
            @(posedge clk);
        end
        $display("====== ======= ====== ========= ======== ====== ==== ==== ===== =======");
        $finish;
    end
endmodule
