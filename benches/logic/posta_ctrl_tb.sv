// =============================================================================
//  posta_ctrl_tb.sv    Controller against its reference model
// =============================================================================

`timescale 1ns / 1ps

module posta_ctrl_tb;

    localparam real PERIOD_NS     = 50000.0;
    localparam int  RANDOM_CYCLES = 200000;

    logic clk = 1'b1;
    logic rst_n;
    logic mode = 1'b1;
    logic mode_sync, rst_pre, rst_lna, rst_bpf, park, valid;

    posta_ctrl dut (
        .clk, .rst_n, .mode,
        .mode_sync, .rst_pre, .rst_lna, .rst_bpf, .park, .valid
    );

    // 20 kHz, high half first like the sampling clock
    always #(PERIOD_NS / 2) clk = !clk;

    int failures = 0;

    // -------------------------------------------------------------------------
    //  Reference model
    // -------------------------------------------------------------------------

    // Down-counters of the cycles left in each phase. A phase is over when
    // its counter is zero, and the run waits while wait_left is above zero.
    bit reset_first, reset_second, mode_first, mode_second;
    bit model_mode, model_pre, model_lna, model_bpf, model_park, model_valid;
    int preset_left, settle_left, band_left, wait_left;

    function automatic int wait_cycles(bit spike);
        return spike ? 64 : 192;
    endfunction

    task automatic model_reset();
        reset_first  = 0;
        reset_second = 0;
        mode_first   = 1;
        mode_second  = 1;
        model_mode   = 1;
        model_pre    = 1;
        model_lna    = 1;
        model_bpf    = 1;
        model_park   = 1;
        model_valid  = 0;
        preset_left  = 32;
        settle_left  = 32;
        band_left    = 0;
        wait_left    = 0;
    endtask

    task automatic model_band(bit spike);
        model_mode = spike;
        model_bpf  = 1;
        model_park = !spike;
        model_valid = 0;
        band_left  = 16;
    endtask

    task automatic model_edge(bit pin_reset_n, bit pin_mode);
        bit released, mode_seen;

        released  = reset_second;
        mode_seen = mode_second;

        if (released) begin
            if (preset_left > 0) begin
                model_mode = mode_seen;
                preset_left--;
                if (preset_left == 0) model_pre = 0;
            end else if (settle_left > 0) begin
                model_mode = mode_seen;
                settle_left--;
                if (settle_left == 0) begin
                    model_lna  = 0;
                    model_bpf  = 0;
                    model_park = 0;
                    wait_left  = wait_cycles(model_mode);
                end
            end else if (mode_seen != model_mode) begin
                model_band(mode_seen);
            end else if (band_left > 0) begin
                band_left--;
                if (band_left == 0) begin
                    model_bpf  = 0;
                    model_park = 0;
                    wait_left  = wait_cycles(model_mode);
                end
            end else if (wait_left > 0) begin
                wait_left--;
                if (wait_left == 0) model_valid = 1;
            end

            mode_second = mode_first;
            mode_first  = pin_mode;
        end

        reset_second = reset_first;
        reset_first  = pin_reset_n;
    endtask

    always @(posedge clk) if (rst_n) model_edge(rst_n, mode);
    always @(negedge rst_n) model_reset();

    // -------------------------------------------------------------------------
    //  Checks
    // -------------------------------------------------------------------------

    int cycle = 0;
    int last_band_fall = -1;
    int field_changes = 0, spike_changes = 0, restarts = 0;
    bit was_bpf = 1, was_valid = 0, was_mode = 1;

    task automatic fail(string what);
        failures++;
        if (failures <= 20) $display("FAIL at cycle %0d (%0t): %s", cycle, $time, what);
    endtask

    task automatic compare(string when);
        if ({mode_sync, rst_pre, rst_lna, rst_bpf, park, valid} !==
            {model_mode, model_pre, model_lna, model_bpf, model_park, model_valid})
            fail($sformatf("%s: mode_sync rst_pre rst_lna rst_bpf park valid = %b%b%b%b%b%b, model %b%b%b%b%b%b",
                           when, mode_sync, rst_pre, rst_lna, rst_bpf, park, valid,
                           model_mode, model_pre, model_lna, model_bpf, model_park, model_valid));
    endtask

    // Rules that hold whatever the model says
    task automatic check_rules();
        if (park && !rst_bpf) fail("park without the band-stage reset");
        if (rst_pre && !(rst_lna && rst_bpf && park)) fail("preset without the other resets");
        if (valid && (rst_pre || rst_lna || rst_bpf)) fail("valid during a reset");
        if (rst_bpf && !rst_lna && park && mode_sync) fail("plate parked for a change to the spike range");
        if (rst_bpf && !rst_lna && !park && !mode_sync) fail("plate left on the LNA for a change to the field range");

        if (was_bpf && !rst_bpf) last_band_fall = cycle;
        if (!was_valid && valid) begin
            if (last_band_fall < 0)
                fail("valid without a reset before it");
            else if (cycle - last_band_fall != (mode_sync ? 64 : 192))
                fail($sformatf("valid %0d cycles after the last reset", cycle - last_band_fall));
        end

        if (!rst_lna && rst_bpf && !was_bpf) begin
            if (mode_sync) spike_changes++;
            else           field_changes++;
        end
        if (!rst_lna && rst_bpf && was_bpf && mode_sync != was_mode) restarts++;

        was_bpf   = rst_bpf;
        was_valid = valid;
        was_mode  = mode_sync;
    endtask

    // Outputs are compared in the middle of the low half of each cycle, away
    // from both the edge and the input changes.
    always @(negedge clk) begin
        #(PERIOD_NS / 4);
        cycle++;
        compare("cycle");
        check_rules();
    end

    // Reset is asserted without a clock edge. The check waits 100 ns, which
    // covers the unit gate delays of the standard-cell netlist.
    always @(negedge rst_n) begin
        #100;
        if (!rst_n) compare("reset");
    end

    // -------------------------------------------------------------------------
    //  Stimulus
    // -------------------------------------------------------------------------

    // Inputs change at a time in the cycle that is neither a clock edge nor
    // within 1 us of a comparison
    task automatic idle(int cycles);
        int offset;
        repeat (cycles) @(posedge clk);
        offset = 1000 + $urandom_range(44000);
        if (offset > 36000) offset += 3000;
        #(offset);
    endtask

    task automatic set_mode(bit value);
        mode = value;
    endtask

    task automatic pulse_reset(int cycles);
        rst_n = 0;
        if (cycles == 0) #(1000 + $urandom_range(500));
        else idle(cycles);
        rst_n = 1;
    endtask

    int seed = 7;

    initial begin
        void'($urandom(seed));
        model_reset();

        // power-up in the spike range
        #1 rst_n = 0;
        idle(3);
        rst_n = 1;
        idle(200);

        // field and back at once, then after valid
        set_mode(0);
        idle(300);
        set_mode(1);
        idle(100);

        // change back inside the band-stage reset, and inside the wait
        set_mode(0);
        idle(5);
        set_mode(1);
        idle(40);
        set_mode(0);
        idle(100);
        set_mode(1);
        idle(100);

        // changes during the preset and the settle phase
        pulse_reset(4);
        idle(10);
        set_mode(0);
        idle(30);
        set_mode(1);
        idle(150);

        // reset shorter than a cycle, in the run and in a band-stage reset
        pulse_reset(0);
        idle(150);
        set_mode(0);
        idle(8);
        pulse_reset(0);
        idle(300);

        // power-up in the field range
        pulse_reset(2);
        idle(300);

        // random changes of mode and reset
        for (int i = 0; i < RANDOM_CYCLES / 50; i++) begin
            case ($urandom_range(9))
                0:       pulse_reset($urandom_range(3));
                1, 2, 3: set_mode(!mode);
                default: ;
            endcase
            idle($urandom_range(1, 99));
        end

        // every case must have been reached
        if (field_changes == 0) fail("no change to the field range");
        if (spike_changes == 0) fail("no change to the spike range");
        if (restarts == 0)      fail("no change inside a band-stage reset");

        $display("cycles = %0d", cycle);
        $display("field_changes = %0d", field_changes);
        $display("spike_changes = %0d", spike_changes);
        $display("restarts = %0d", restarts);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
