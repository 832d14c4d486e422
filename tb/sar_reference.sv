// ---------------------------------------------------------------------------
// sar_reference.sv    Cycle model of the conversion sequence
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module sar_reference (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       win_done,
    input  logic       hs_clocked,
    input  logic       ls_clocked,
    input  logic [5:0] trim_offset,
    input  int         held_code,
    output logic       arm,
    output logic       transfer,
    output logic       strobe_en,
    output logic [7:0] code,
    output logic       valid,
    output logic       lost,
    output int         queued_count
);

    localparam int WAITING  = 0;
    localparam int SAMPLING = 1;
    localparam int LAST_BIT = 9;

    // win_done as seen through two flops, and one cycle older
    logic [2:0] window_seen;

    // A window has both edges when both capture flops were clocked before it
    // ended, whenever the captures reach the logic.
    localparam time NEVER = 64'hFFFF_FFFF_FFFF_FFFF;
    time hs_at  = NEVER;
    time ls_at  = NEVER;
    time end_at = NEVER;

    always @(posedge hs_clocked) hs_at = $time;
    always @(negedge hs_clocked) hs_at = NEVER;
    always @(posedge ls_clocked) ls_at = $time;
    always @(negedge ls_clocked) ls_at = NEVER;
    always @(posedge win_done)   end_at = $time;
    always @(negedge win_done)   end_at = NEVER;

    int   step;
    int   edges_since_sample;
    int   value;
    logic queued;
    logic both_captured;
    logic window_end;
    logic sampled_now;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_seen        = 3'b000;
            step               = WAITING;
            edges_since_sample = 0;
            value              = 0;
            queued             = 1'b0;
            both_captured      = 1'b0;
            arm                = 1'b0;
            transfer           = 1'b0;
            strobe_en          = 1'b0;
            code               = 8'd128;
            valid              = 1'b0;
            lost               = 1'b0;
        end else begin
            // Only a new window counts, and only while the front end is armed
            window_end  = window_seen[1] && !window_seen[2] && arm;
            sampled_now = 1'b0;
            valid       = 1'b0;
            lost        = 1'b0;

            if (step == WAITING) begin
                if (queued || window_end) begin
                    queued        = 1'b0;
                    both_captured = hs_at < end_at && ls_at < end_at;
                    transfer      = 1'b1;
                    step          = SAMPLING;
                end
            end else begin
                // A window that ends while the CDAC is busy waits for it
                if (window_end) begin
                    queued       = 1'b1;
                    queued_count = queued_count + 1;
                end

                if (step == SAMPLING) begin
                    transfer    = 1'b0;
                    strobe_en   = 1'b1;
                    value       = held_code + $signed(trim_offset);
                    sampled_now = 1'b1;
                    step        = step + 1;
                end else if (step == LAST_BIT) begin
                    strobe_en = 1'b0;
                    if (both_captured) begin
                        code  = value < 0 ? 8'd0 : value > 255 ? 8'd255 : value[7:0];
                        valid = 1'b1;
                    end else begin
                        lost  = 1'b1;
                    end
                    step = WAITING;
                end else begin
                    step = step + 1;
                end
            end

            // The front end is reset at the sample and armed again at the
            // third edge after it or later, once win_done reads low there.
            if (sampled_now) begin
                arm                = 1'b0;
                edges_since_sample = 0;
            end else if (!arm) begin
                edges_since_sample = edges_since_sample + 1;
                if (edges_since_sample >= 3 && !window_seen[1])
                    arm = 1'b1;
            end

            window_seen = {window_seen[1:0], win_done};
        end
    end

    initial queued_count = 0;

endmodule
