// =============================================================================
//  posta_ctrl_reset_tb.sv    Unknown controller outputs after reset
// =============================================================================

`timescale 1ns / 1ps

module posta_ctrl_reset_tb;

    localparam real PERIOD_NS = 50000.0;

    logic clk = 1'b0;
    logic rst_n;
    logic mode = 1'b0;
    logic running = 1'b0;
    logic mode_sync, rst_pre, rst_lna, rst_bpf, park, valid;

    posta_ctrl dut (
        .clk, .rst_n, .mode,
        .mode_sync, .rst_pre, .rst_lna, .rst_bpf, .park, .valid
    );

    always #(PERIOD_NS / 2) if (running) clk = !clk;

    int unknowns = 0;
    int checks = 0;

    task automatic check(string when);
        logic [5:0] outputs;
        outputs = {mode_sync, rst_pre, rst_lna, rst_bpf, park, valid};
        checks++;
        if ($isunknown(outputs)) begin
            unknowns++;
            if (unknowns <= 20)
                $display("UNKNOWN at %0t (%s): mode_sync rst_pre rst_lna rst_bpf park valid = %b",
                         $time, when, outputs);
        end
    endtask

    // every quarter cycle once reset has been asserted
    logic armed = 1'b0;
    always #(PERIOD_NS / 4) if (armed) check("run");

    initial begin
        // Reset with the clock stopped, so only an asynchronous clear can
        // make the outputs known.
        #100 rst_n = 1'b0;
        #100 check("reset, no clock");
        armed = 1'b1;

        // clock on, reset released, both ranges
        running = 1'b1;
        #(3 * PERIOD_NS) rst_n = 1'b1;
        #(300 * PERIOD_NS + 1000) mode = 1'b1;
        #(300 * PERIOD_NS) mode = 1'b0;
        #(20 * PERIOD_NS);

        // reset again inside a band-stage reset, clock high and then low
        #(PERIOD_NS / 8) rst_n = 1'b0;
        #1 check("reset, clock high");
        #(2 * PERIOD_NS) rst_n = 1'b1;
        #(400 * PERIOD_NS);
        @(negedge clk) #1000 rst_n = 1'b0;
        #1 check("reset, clock low");
        #(PERIOD_NS) rst_n = 1'b1;
        #(400 * PERIOD_NS);

        $display("checks = %0d", checks);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
