// ---------------------------------------------------------------------------
// sar_ctrl_reset_tb.sv    Unknown outputs of sar_ctrl after reset
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module sar_ctrl_reset_tb;

    localparam int HALF_PS = 10000;

    // din: clk, rst_n, win_done, cap_hs, cap_ls, comp, trim_offset[5:0]
    logic [11:0] din;
    logic [26:0] dout;
    logic [26:0] ever_unknown = '0;
    int          checks = 0;
    int          seed = 7411;
    int          unknowns;

    sar_ctrl_cosim dut (
        .din  (din),
        .dout (dout)
    );

    function automatic string output_name(input int index);
        if (index == 26) return "arm";
        if (index == 25) return "transfer";
        if (index >= 17) return $sformatf("dac[%0d]", index - 17);
        if (index >= 11) return $sformatf("offset[%0d]", index - 11);
        if (index == 10) return "strobe_en";
        if (index >= 2)  return $sformatf("code[%0d]", index - 2);
        if (index == 1)  return "valid";
        return "lost";
    endfunction

    task automatic check;
        checks = checks + 1;
        for (int index = 0; index < 27; index++)
            if (dout[index] !== 1'b0 && dout[index] !== 1'b1 && !ever_unknown[index]) begin
                ever_unknown[index] = 1'b1;
                $display("UNKNOWN %0t ps %s = %b", $time, output_name(index), dout[index]);
            end
    endtask

    // Every input but clk and rst_n random
    task automatic randomise;
        din[9:0] = $random(seed);
    endtask

    task automatic clock_cycle;
        din[11] = 1'b0;
        #(HALF_PS);
        din[11] = 1'b1;
        #(HALF_PS);
    endtask

    initial begin
        // Every input unknown, clock and reset too
        din = 'x;
        #(5 * HALF_PS);

        // Reset asserted with the other inputs still unknown
        din[10] = 1'b0;
        #(HALF_PS / 10);
        check();
        repeat (4) begin
            clock_cycle();
            check();
        end

        // Clock unknown under reset
        din[11] = 1'bx;
        #(2 * HALF_PS);
        check();

        // Random inputs under reset
        repeat (8) begin
            randomise();
            clock_cycle();
            check();
        end

        // Released with random inputs, which are all known
        #(HALF_PS / 2);
        din[10] = 1'b1;
        repeat (64) begin
            randomise();
            clock_cycle();
            check();
        end

        unknowns = $countones(ever_unknown);
        $display("reset checks %0d, output bits %0d", checks, 27);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
