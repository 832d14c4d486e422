// ---------------------------------------------------------------------------
// sar_ctrl.sv    SAR sequencer for the alctac CDAC and comparator
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       win_done,
    input  logic       cap_hs,
    input  logic       cap_ls,
    input  logic       comp,
    input  logic [5:0] trim_offset,
    output logic       arm,
    output logic       transfer,
    output logic [7:0] dac,
    output logic [5:0] offset,
    output logic       strobe_en,
    output logic [7:0] code,
    output logic       valid,
    output logic       lost
);

    localparam logic [7:0] DAC_SAMPLE    = 8'b1000_0000;
    localparam logic [5:0] OFFSET_CENTRE = 6'b10_0000;

    typedef enum logic [1:0] {IDLE, TRANSFER, CONVERT} state_t;

    // Synchronisers
    logic win_meta, win_sync, win_last;
    logic hs_meta, hs_sync;
    logic ls_meta, ls_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            win_meta <= 1'b0;
            win_sync <= 1'b0;
            win_last <= 1'b0;
            hs_meta  <= 1'b0;
            hs_sync  <= 1'b0;
            ls_meta  <= 1'b0;
            ls_sync  <= 1'b0;
        end else begin
            win_meta <= win_done;
            win_sync <= win_meta;
            win_last <= win_sync;
            hs_meta  <= cap_hs;
            hs_sync  <= hs_meta;
            ls_meta  <= cap_ls;
            ls_sync  <= ls_meta;
        end
    end

    // A level still high from the previous window must not start a
    // conversion, so only the rising edge counts, and only while armed.
    logic win_rise;
    assign win_rise = win_sync & ~win_last & arm;

    // Offset section preset
    // Two's complement trim to offset binary: the n-side units at sampling
    // are 32 + trim_offset, and return to 32 for the conversion.
    logic [5:0] offset_sample;
    assign offset_sample = {~trim_offset[5], trim_offset[4:0]};

    // Sequencer
    state_t     state;
    logic       pending;
    logic       both_edges;
    logic [2:0] bit_index;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            pending    <= 1'b0;
            both_edges <= 1'b0;
            bit_index  <= 3'd7;
            transfer   <= 1'b0;
            dac        <= DAC_SAMPLE;
            offset     <= OFFSET_CENTRE;
            strobe_en  <= 1'b0;
            code       <= 8'd128;
            valid      <= 1'b0;
            lost       <= 1'b0;
        end else begin
            valid <= 1'b0;
            lost  <= 1'b0;

            case (state)
                IDLE: begin
                    dac    <= DAC_SAMPLE;
                    offset <= offset_sample;
                    if (pending || win_rise) begin
                        pending    <= 1'b0;
                        both_edges <= hs_sync & ls_sync;
                        transfer   <= 1'b1;
                        state      <= TRANSFER;
                    end
                end

                // Sample. The CDAC delays its offset switches past the
                // opening of the transfer gates.
                TRANSFER: begin
                    transfer  <= 1'b0;
                    offset    <= OFFSET_CENTRE;
                    strobe_en <= 1'b1;
                    bit_index <= 3'd7;
                    state     <= CONVERT;
                end

                CONVERT: begin
                    if (win_rise)
                        pending <= 1'b1;
                    dac[bit_index] <= comp;
                    if (bit_index != 3'd0) begin
                        dac[bit_index - 3'd1] <= 1'b1;
                        bit_index             <= bit_index - 3'd1;
                    end else begin
                        strobe_en <= 1'b0;
                        if (both_edges) begin
                            code  <= {dac[7:1], comp};
                            valid <= 1'b1;
                        end else begin
                            lost  <= 1'b1;
                        end
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Front-end arming
    // arm falls with the sample and rises again once two cycles have passed
    // and the synchronised win_done reads low.
    logic [1:0] rearm_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            arm         <= 1'b0;
            rearm_count <= 2'd0;
        end else if (state == TRANSFER) begin
            arm         <= 1'b0;
            rearm_count <= 2'd0;
        end else if (!arm) begin
            if (rearm_count != 2'd2)
                rearm_count <= rearm_count + 2'd1;
            else if (!win_sync)
                arm <= 1'b1;
        end
    end

endmodule
