// =============================================================================
//  posta_ctrl.sv    Reset and range-change sequencer of the channel
// =============================================================================

module posta_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic mode,
    output logic mode_sync,
    output logic rst_pre,
    output logic rst_lna,
    output logic rst_bpf,
    output logic park,
    output logic valid
);

    localparam int PRESET_CYCLES = 32;
    localparam int SETTLE_CYCLES = 32;
    localparam int BAND_CYCLES   = 16;
    localparam int SPIKE_WAIT    = 64;
    localparam int FIELD_WAIT    = 192;

    typedef enum logic [1:0] {
        PRESET = 2'd0,
        SETTLE = 2'd1,
        BAND   = 2'd2,
        RUN    = 2'd3
    } phase_t;

    // -------------------------------------------------------------------------
    //  Synchronisers
    // -------------------------------------------------------------------------

    // reset asserted at once, released on a clock edge
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // mode, spike range while reset
    logic [1:0] mode_pipe;
    logic       mode_now;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) mode_pipe <= 2'b11;
        else          mode_pipe <= {mode_pipe[0], mode};
    end

    assign mode_now = mode_pipe[1];

    // -------------------------------------------------------------------------
    //  Sequencer
    // -------------------------------------------------------------------------

    // Binary state, so the standard cells that the channel benches simulate
    // at transistor level stay few
    (* fsm_encoding = "none" *) phase_t phase;
    logic [7:0] count;
    logic [7:0] wait_last;

    assign wait_last = mode_sync ? 8'(SPIKE_WAIT - 1) : 8'(FIELD_WAIT - 1);

    // Every output is a register, so the analog switches never see a glitch.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase     <= PRESET;
            count     <= '0;
            mode_sync <= 1'b1;
            rst_pre   <= 1'b1;
            rst_lna   <= 1'b1;
            rst_bpf   <= 1'b1;
            park      <= 1'b1;
            valid     <= 1'b0;
        end else begin
            case (phase)
                PRESET: begin
                    mode_sync <= mode_now;
                    count     <= count + 8'd1;
                    if (count == 8'(PRESET_CYCLES - 1)) begin
                        phase   <= SETTLE;
                        count   <= '0;
                        rst_pre <= 1'b0;
                    end
                end

                SETTLE: begin
                    mode_sync <= mode_now;
                    count     <= count + 8'd1;
                    if (count == 8'(SETTLE_CYCLES - 1)) begin
                        phase   <= RUN;
                        count   <= '0;
                        rst_lna <= 1'b0;
                        rst_bpf <= 1'b0;
                        park    <= 1'b0;
                    end
                end

                // A change to the spike range leaves the band-stage plate on
                // the LNA output, so that Cin2 takes the field level of that
                // instant instead of railing the stage.
                BAND: begin
                    count <= count + 8'd1;
                    if (mode_now != mode_sync) begin
                        mode_sync <= mode_now;
                        park      <= !mode_now;
                        count     <= '0;
                    end else if (count == 8'(BAND_CYCLES - 1)) begin
                        phase   <= RUN;
                        count   <= '0;
                        rst_bpf <= 1'b0;
                        park    <= 1'b0;
                    end
                end

                RUN: begin
                    if (mode_now != mode_sync) begin
                        phase     <= BAND;
                        count     <= '0;
                        mode_sync <= mode_now;
                        rst_bpf   <= 1'b1;
                        park      <= !mode_now;
                        valid     <= 1'b0;
                    end else if (!valid) begin
                        count <= count + 8'd1;
                        if (count == wait_last) begin
                            count <= '0;
                            valid <= 1'b1;
                        end
                    end
                end
            endcase
        end
    end

endmodule
