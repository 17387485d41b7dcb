`timescale 1ns/1ps

module wavrel_cal #(
    // 16 periods x 8 MHz / (100 kHz x 0.987622), with 0.987622 the ratio_carrier of the
    // osc bench at tt in the CI run of commit 8cae89f
    parameter int TARGET = 1296
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       osc,
    output logic [7:0] trim,
    output logic       osc_en,
    output logic       busy,
    output logic       done,
    output logic       fail
);

    localparam logic [7:0]  POWER_ON_CODE = 8'd128;
    // the first wait and time-out cover the slowest build-up at code 128 under mismatch
    localparam logic [13:0] FIRST_SETTLE  = 14'd6144;
    localparam logic [13:0] SETTLE        = 14'd256;
    localparam logic [13:0] TIMEOUT       = 14'd8192;
    localparam logic [13:0] FIRST_TIMEOUT = 14'd10240;
    localparam logic [3:0]  LAST_PERIOD   = 4'd15;
    localparam logic [13:0] TARGET_COUNT  = 14'(TARGET);
    localparam logic [13:0] NO_ERROR      = 14'h3fff;

    typedef enum logic [2:0] {IDLE, WAIT, ARM, COUNT, PICK} state_t;

    state_t      state;
    logic        osc_meta, osc_sync, osc_last;
    logic        start_meta, start_sync, start_last;
    logic        first;
    logic        neighbours;
    logic [2:0]  bit_index;
    logic [7:0]  centre;
    logic [2:0]  pending;
    logic [1:0]  slot;
    logic [13:0] error_low, error_mid, error_high;
    logic [13:0] timer;
    logic [13:0] count;
    logic [3:0]  periods;

    logic        rise;
    logic        launch;
    logic        complete;
    logic [13:0] measured;
    logic [13:0] error;
    logic        keep;
    logic [7:0]  decided;
    logic [7:0]  chosen;

    assign rise     = osc_sync & ~osc_last;
    assign launch   = start_sync & ~start_last;
    assign complete = state == COUNT && rise && periods == LAST_PERIOD;
    assign measured = count + 14'd1;
    assign error    = measured > TARGET_COUNT ? measured - TARGET_COUNT : TARGET_COUNT - measured;

    // a short count is a fast section, so the bit stays set for more capacitance
    assign keep    = measured < TARGET_COUNT;
    assign decided = keep ? trim : trim & ~(8'd1 << bit_index);

    // ties keep the centre code
    always_comb begin
        if (error_low < error_mid && error_low <= error_high)
            chosen = centre - 8'd1;
        else if (error_high < error_mid)
            chosen = centre + 8'd1;
        else
            chosen = centre;
    end

    // synchronisers
    // the start stages reset high, so a start already high at reset release is no edge and
    // a calibration needs start to fall and rise again
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            osc_meta   <= 1'b0;
            osc_sync   <= 1'b0;
            osc_last   <= 1'b0;
            start_meta <= 1'b1;
            start_sync <= 1'b1;
            start_last <= 1'b1;
        end else begin
            osc_meta   <= osc;
            osc_sync   <= osc_meta;
            osc_last   <= osc_sync;
            start_meta <= start;
            start_sync <= start_meta;
            start_last <= start_sync;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            trim       <= POWER_ON_CODE;
            osc_en     <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b0;
            fail       <= 1'b0;
            first      <= 1'b0;
            neighbours <= 1'b0;
            bit_index  <= 3'd7;
            centre     <= POWER_ON_CODE;
            pending    <= 3'b000;
            slot       <= 2'd0;
            error_low  <= NO_ERROR;
            error_mid  <= NO_ERROR;
            error_high <= NO_ERROR;
            timer      <= 14'd0;
            count      <= 14'd0;
            periods    <= 4'd0;
        end else begin
            timer      <= timer + 14'd1;
            count      <= count + 14'd1;

            case (state)
                IDLE: begin
                    if (launch) begin
                        state      <= WAIT;
                        trim       <= POWER_ON_CODE;
                        osc_en     <= 1'b1;
                        busy       <= 1'b1;
                        done       <= 1'b0;
                        fail       <= 1'b0;
                        first      <= 1'b1;
                        neighbours <= 1'b0;
                        bit_index  <= 3'd7;
                        timer      <= 14'd0;
                    end
                end

                // osc edges are ignored here, since the squarer can toggle on the kick
                WAIT: begin
                    if (timer == (first ? FIRST_SETTLE : SETTLE) - 14'd1)
                        state <= ARM;
                end

                ARM: begin
                    if (rise) begin
                        state   <= COUNT;
                        count   <= 14'd0;
                        periods <= 4'd0;
                    end
                end

                COUNT: begin
                    if (rise)
                        periods <= periods + 4'd1;
                    if (complete && !neighbours) begin
                        if (bit_index != 3'd0) begin
                            state     <= WAIT;
                            trim      <= decided | (8'd1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                            first     <= 1'b0;
                            timer     <= 14'd0;
                        end else begin
                            // the last trial measured either the centre or the code above it
                            state      <= PICK;
                            neighbours <= 1'b1;
                            centre     <= decided;
                            error_low  <= NO_ERROR;
                            error_mid  <= keep ? error : NO_ERROR;
                            error_high <= keep ? NO_ERROR : error;
                            pending    <= {keep && decided != 8'd255, !keep, decided != 8'd0};
                        end
                    end else if (complete) begin
                        state <= PICK;
                        case (slot)
                            2'd0:    error_low  <= error;
                            2'd1:    error_mid  <= error;
                            default: error_high <= error;
                        endcase
                    end
                end

                PICK: begin
                    timer <= 14'd0;
                    first <= 1'b0;
                    if (pending[0]) begin
                        state      <= WAIT;
                        slot       <= 2'd0;
                        pending[0] <= 1'b0;
                        trim       <= centre - 8'd1;
                    end else if (pending[1]) begin
                        state      <= WAIT;
                        slot       <= 2'd1;
                        pending[1] <= 1'b0;
                        trim       <= centre;
                    end else if (pending[2]) begin
                        state      <= WAIT;
                        slot       <= 2'd2;
                        pending[2] <= 1'b0;
                        trim       <= centre + 8'd1;
                    end else begin
                        state  <= IDLE;
                        trim   <= chosen;
                        osc_en <= 1'b0;
                        busy   <= 1'b0;
                        done   <= 1'b1;
                        fail   <= chosen == 8'd0 || chosen == 8'd255;
                    end
                end

                default: state <= IDLE;
            endcase

            // time-out, counted from the start of each trial
            if ((state == WAIT || state == ARM || state == COUNT) && !complete
                    && timer == (first ? FIRST_TIMEOUT : TIMEOUT) - 14'd1) begin
                state  <= IDLE;
                trim   <= POWER_ON_CODE;
                osc_en <= 1'b0;
                busy   <= 1'b0;
                done   <= 1'b1;
                fail   <= 1'b1;
            end
        end
    end

endmodule
