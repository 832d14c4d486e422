// ---------------------------------------------------------------------------
// sar_ctrl_tb.sv    Self-checking testbench of sar_ctrl
// ---------------------------------------------------------------------------

`timescale 1ps / 1ps

module sar_ctrl_tb;

    localparam int PERIOD_PS   = 20000;    // 50 MHz
    localparam int FIRST_RISE  = 10000;
    localparam int CAPTURE_PS  = 300;      // edge to capture flop output
    localparam int RESET_PS    = 200;      // arm low to captures clear
    localparam int LSB_PS      = 20;
    localparam int EDGE_WIDTH  = 5000;
    localparam int SETTLED     = 20;       // cycles to wait for valid or lost
    localparam int SHOWN       = 40;       // failures printed in full

    // ========================================================================
    // Clock, DUT and reference
    // ========================================================================
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       hs_edge = 1'b0;
    logic       ls_edge = 1'b0;
    logic       cap_hs = 1'b0;
    logic       cap_ls = 1'b0;
    logic       hs_clocked = 1'b0;
    logic       ls_clocked = 1'b0;
    logic       win_done = 1'b0;
    logic       comp = 1'b0;
    logic [5:0] trim_offset = 6'd0;

    logic       arm, transfer, strobe_en, valid, lost;
    logic [7:0] dac, code;
    logic [5:0] offset;

    logic       model_arm, model_transfer, model_strobe_en, model_valid, model_lost;
    logic [7:0] model_code;
    int         queued_count;
    int         held_code = -1000;

    always #(PERIOD_PS / 2) clk = ~clk;

    sar_ctrl dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .win_done    (win_done),
        .cap_hs      (cap_hs),
        .cap_ls      (cap_ls),
        .comp        (comp),
        .trim_offset (trim_offset),
        .arm         (arm),
        .transfer    (transfer),
        .dac         (dac),
        .offset      (offset),
        .strobe_en   (strobe_en),
        .code        (code),
        .valid       (valid),
        .lost        (lost)
    );

    sar_reference model (
        .clk          (clk),
        .rst_n        (rst_n),
        .win_done     (win_done),
        .hs_clocked   (hs_clocked),
        .ls_clocked   (ls_clocked),
        .trim_offset  (trim_offset),
        .held_code    (held_code),
        .arm          (model_arm),
        .transfer     (model_transfer),
        .strobe_en    (model_strobe_en),
        .code         (model_code),
        .valid        (model_valid),
        .lost         (model_lost),
        .queued_count (queued_count)
    );

    // ========================================================================
    // Front end
    // ========================================================================
    // The captures are flops held clear while arm is low. The first capture
    // opens the window, and win_done stays high until the captures clear.
    // Each flop's D is held high only until the window ends, so an edge after
    // the window clocks in nothing. hs_clocked and ls_clocked mark the first
    // clock of each flop while armed, whatever its D.
    int   window_ps = 7000;
    int   clear_ps  = 3000;
    time  hs_time, ls_time;

    // An input edge that lands exactly on a clk edge races the flops in a
    // zero-delay simulation, so it is moved on by 1 ps.
    function automatic int off_clock(input int delay_ps);
        if ((($time + delay_ps) - FIRST_RISE) % PERIOD_PS == 0)
            return delay_ps + 1;
        return delay_ps;
    endfunction

    always @(posedge hs_edge)
        if (arm === 1'b1 && !hs_clocked) begin
            hs_clocked = 1'b1;
            if (!win_done) begin
                #(off_clock(CAPTURE_PS));
                if (arm === 1'b1) begin
                    cap_hs  = 1'b1;
                    hs_time = $time;
                end
            end
        end

    always @(posedge ls_edge)
        if (arm === 1'b1 && !ls_clocked) begin
            ls_clocked = 1'b1;
            if (!win_done) begin
                #(off_clock(CAPTURE_PS));
                if (arm === 1'b1) begin
                    cap_ls  = 1'b1;
                    ls_time = $time;
                end
            end
        end

    always @(negedge arm) begin
        #(off_clock(RESET_PS));
        if (arm !== 1'b1) begin
            cap_hs     = 1'b0;
            cap_ls     = 1'b0;
            hs_clocked = 1'b0;
            ls_clocked = 1'b0;
        end
    end

    // Expected events
    // Every window that ends out of reset must give one valid if both flops
    // were clocked by its end, or one lost, in the order of the windows.
    // rst_n drops the windows still waiting for their event.
    logic expected[$];
    int   windows_both, windows_single;

    task automatic window_ended;
        if (rst_n === 1'b1) begin
            expected.push_back(hs_clocked && ls_clocked);
            if (hs_clocked && ls_clocked)
                windows_both = windows_both + 1;
            else
                windows_single = windows_single + 1;
        end
    endtask

    always @(negedge rst_n)
        while (expected.size() > 0) begin
            if (expected.pop_back())
                windows_both = windows_both - 1;
            else
                windows_single = windows_single - 1;
        end

    // Integrator in codes: 128 plus the interval in LSB, or full scale for
    // a lone edge. -1000 marks an integrator in reset or still integrating.
    initial forever begin
        @(posedge (cap_hs | cap_ls));
        held_code = -1000;
        fork : window
            begin
                #(off_clock(window_ps));
                if (cap_hs && cap_ls)
                    held_code = 128 + int'(ls_time - hs_time) / LSB_PS;
                else if (cap_hs)
                    held_code = 128 + window_ps / LSB_PS;
                else
                    held_code = 128 - window_ps / LSB_PS;
                window_ended();
                win_done = 1'b1;
            end
            @(negedge (cap_hs | cap_ls));
        join_any
        disable window;
        if (cap_hs | cap_ls)
            @(negedge (cap_hs | cap_ls));
        held_code = -1000;
        if (win_done) begin
            #(off_clock(clear_ps));
            win_done = 1'b0;
        end
    end

    // ========================================================================
    // CDAC and comparator
    // ========================================================================
    // The top plates follow the integrator while transfer is high. In
    // conversion the comparator sees the held value, less the CDAC word and
    // less any change of the offset section since the sample.
    int sampled_code, dac_at_sample, offset_at_sample;

    always @(negedge clk) begin
        if (transfer === 1'b1) begin
            sampled_code     = held_code;
            dac_at_sample    = int'(dac);
            offset_at_sample = int'(offset);
        end
        if (strobe_en === 1'b1)
            comp <= sampled_code - 128 + dac_at_sample + offset_at_sample - int'(offset) >= int'(dac);
    end

    // ========================================================================
    // Checks
    // ========================================================================
    int    failures = 0;
    int    case_failures;
    int    valid_count, lost_count;
    string case_name = "start";

    task automatic fail(input string message);
        failures      = failures + 1;
        case_failures = case_failures + 1;
        if (failures <= SHOWN)
            $display("FAIL %0t ps %s: %s", $time, case_name, message);
        else if (failures == SHOWN + 1)
            $display("FAIL further failures are counted, not shown");
    endtask

    // Outputs are compared mid-cycle, where every flop has settled.
    always @(negedge clk) begin
        if ({arm, transfer, strobe_en, valid, lost, code} !==
            {model_arm, model_transfer, model_strobe_en, model_valid, model_lost, model_code})
            fail($sformatf("arm %b transfer %b strobe_en %b valid %b lost %b code %0d, model %b %b %b %b %b %0d",
                           arm, transfer, strobe_en, valid, lost, code, model_arm, model_transfer,
                           model_strobe_en, model_valid, model_lost, model_code));
        if (transfer === 1'b1 && (dac !== 8'h80 || offset !== {~trim_offset[5], trim_offset[4:0]}))
            fail($sformatf("sampling with dac %b offset %b, trim_offset %b", dac, offset, trim_offset));
        if (strobe_en === 1'b1 && offset !== 6'b100000)
            fail($sformatf("converting with offset %b", offset));
        if ((^{dac, offset}) === 1'bx)
            fail($sformatf("unknown dac %b or offset %b", dac, offset));
        if (valid === 1'b1)
            valid_count = valid_count + 1;
        if (lost === 1'b1)
            lost_count = lost_count + 1;
        if (valid === 1'b1 || lost === 1'b1) begin
            if (expected.size() == 0)
                fail($sformatf("valid %b lost %b with no window ended", valid, lost));
            else if (expected.pop_front() !== (valid === 1'b1))
                fail($sformatf("valid %b lost %b out of the order of the windows", valid, lost));
        end
    end

    task automatic begin_case(input string name);
        case_name     = name;
        case_failures = 0;
        valid_count    = 0;
        lost_count     = 0;
        windows_both   = 0;
        windows_single = 0;
    endtask

    // Every case also counts one event for each window that ended.
    task automatic end_case(input int cases, input int valid_expected, input int lost_expected);
        if (valid_count != valid_expected)
            fail($sformatf("%0d valid, expected %0d", valid_count, valid_expected));
        if (lost_count != lost_expected)
            fail($sformatf("%0d lost, expected %0d", lost_count, lost_expected));
        if (valid_count != windows_both || lost_count != windows_single)
            fail($sformatf("%0d valid and %0d lost for %0d windows with both edges and %0d with one",
                           valid_count, lost_count, windows_both, windows_single));
        if (expected.size() != 0)
            fail($sformatf("%0d windows ended with no valid or lost", expected.size()));
        $display("case %-24s %5d cases %5d valid %5d lost %5d failures", case_name, cases, valid_count,
                 lost_count, case_failures);
    endtask

    // ========================================================================
    // Stimulus
    // ========================================================================
    int seed = 20261;

    function automatic int uniform(input int low, input int high);
        int draw;
        draw = $random(seed);
        if (draw < 0)
            draw = -draw;
        return low + draw % (high - low + 1);
    endfunction

    function automatic int clip_code(input int value);
        return value < 0 ? 0 : value > 255 ? 255 : value;
    endfunction

    task automatic pulse_hs;
        hs_edge = 1'b1;
        #(EDGE_WIDTH) hs_edge = 1'b0;
    endtask

    task automatic pulse_ls;
        ls_edge = 1'b1;
        #(EDGE_WIDTH) ls_edge = 1'b0;
    endtask

    // Edge pair, interval t_ls - t_hs in ps
    task automatic pair(input int interval_ps);
        fork
            begin
                if (interval_ps < 0)
                    #(-interval_ps);
                pulse_hs();
            end
            begin
                if (interval_ps > 0)
                    #(interval_ps);
                pulse_ls();
            end
        join
    endtask

    // Wait so that a window opened now ends phase_ps after a rising clk edge
    task automatic align(input int phase_ps);
        int delay;
        @(posedge clk);
        delay = phase_ps - CAPTURE_PS - window_ps;
        while (delay < 0)
            delay = delay + PERIOD_PS;
        #(delay);
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Idle and armed, or fail after a bounded wait
    task automatic wait_armed;
        int count;
        count = 0;
        while (!(arm === 1'b1 && model.step == 0 && !model.queued) && count < 4 * SETTLED) begin
            @(posedge clk);
            count = count + 1;
        end
        if (count >= 4 * SETTLED)
            fail("not armed again");
        #(PERIOD_PS / 4);
    endtask

    task automatic set_trim(input int trim);
        if ($signed(trim_offset) != trim) begin
            trim_offset = trim[5:0];
            cycles(2);
        end
    endtask

    // One conversion of a held value, checked against its own expected code
    task automatic convert(input int value, input int trim, input int phase_ps);
        int count;
        set_trim(trim);
        wait_armed();
        align(phase_ps);
        pair((value - 128) * LSB_PS);
        count = 0;
        while (valid !== 1'b1 && lost !== 1'b1 && count < SETTLED) begin
            @(negedge clk);
            count = count + 1;
        end
        if (valid !== 1'b1)
            fail($sformatf("no valid for held value %0d", value));
        else if (code !== clip_code(value + trim))
            fail($sformatf("code %0d for held value %0d and trim %0d", code, value, trim));
    endtask

    // One lone or simultaneous capture, with code unchanged for a lone one
    task automatic single(input string kind, input int phase_ps);
        logic [7:0] code_before;
        wait_armed();
        code_before = code;
        align(phase_ps);
        if (kind == "hs")
            pulse_hs();
        else if (kind == "ls")
            pulse_ls();
        else
            pair(0);
        cycles(SETTLED);
        if (kind != "both" && code !== code_before)
            fail($sformatf("lone %s edge moved code from %0d to %0d", kind, code_before, code));
    endtask

    // ========================================================================
    // Cases
    // ========================================================================
    int count, phase, interval, trim, value, spacing, extra, hold, lead, burst;

    initial begin
        #(PERIOD_PS * 3 + 5000);
        rst_n = 1'b1;
        cycles(5);

        // Every held value at zero trim
        begin_case("normal_codes");
        for (value = 0; value < 256; value++)
            convert(value, 0, uniform(100, PERIOD_PS - 100));
        end_case(256, 256, 0);

        // Held values with trim, clipping at both ends
        begin_case("normal_trimmed");
        for (count = 0; count < 64; count++)
            convert(uniform(0, 255), uniform(-32, 31), uniform(100, PERIOD_PS - 100));
        set_trim(0);
        end_case(64, 64, 0);

        // Lone captures
        begin_case("lone_hs");
        for (count = 0; count < 16; count++)
            single("hs", uniform(100, PERIOD_PS - 100));
        end_case(16, 0, 16);

        begin_case("lone_ls");
        for (count = 0; count < 16; count++)
            single("ls", uniform(100, PERIOD_PS - 100));
        end_case(16, 0, 16);

        // Simultaneous captures read the zero code plus the trim
        begin_case("simultaneous");
        for (count = 0; count < 16; count++) begin
            trim = uniform(-32, 31);
            set_trim(trim);
            single("both", uniform(100, PERIOD_PS - 100));
            if (code !== 128 + trim)
                fail($sformatf("simultaneous edges read %0d at trim %0d", code, trim));
        end
        set_trim(0);
        end_case(16, 16, 0);

        // win_done across one clk period in 250 ps steps
        begin_case("window_phase");
        for (phase = 125; phase < PERIOD_PS; phase += 250) begin
            convert(uniform(8, 248), 0, phase);
            single("hs", phase);
        end
        end_case(160, 80, 80);

        // Window lengths and win_done fall times inside the spread of the
        // timing block
        begin_case("window_length");
        for (count = 0; count < 32; count++) begin
            window_ps = uniform(5000, 9000);
            clear_ps  = uniform(500, 30000);
            convert(uniform(8, 248), 0, uniform(100, PERIOD_PS - 100));
        end
        window_ps = 7000;
        clear_ps  = 3000;
        end_case(32, 32, 0);

        // A lone edge, then the other edge after the window has ended, in
        // 1.25 ns steps up to the sample. The window ends 7.3 ns after the
        // first edge, so every one is lost.
        begin_case("late_second_edge");
        for (extra = 0; extra < 2; extra++)
            for (lead = 7500; lead <= 70000; lead += 1250) begin
                wait_armed();
                align(uniform(100, PERIOD_PS - 100));
                fork
                    if (extra == 0)
                        pulse_hs();
                    else
                        pulse_ls();
                    begin
                        #(lead);
                        if (extra == 0)
                            pulse_ls();
                        else
                            pulse_hs();
                    end
                join
                cycles(2 * SETTLED);
            end
        end_case(102, 0, 102);

        // An extra edge at every 10 ns of a conversion after a normal pair
        begin_case("edge_in_conversion");
        for (extra = 0; extra < 3; extra++)
            for (lead = 10000; lead <= 240000; lead += 10000) begin
                wait_armed();
                align(uniform(100, PERIOD_PS - 100));
                interval = uniform(-120, 120) * LSB_PS;
                fork
                    pair(interval);
                    begin
                        #(lead);
                        if (extra == 0)
                            pulse_hs();
                        else if (extra == 1)
                            pulse_ls();
                        else
                            pair(0);
                    end
                join
                cycles(2 * SETTLED);
            end
        end_case(72, windows_both, windows_single);

        // Reset asserted at every cycle of a conversion
        begin_case("reset_in_conversion");
        for (count = 0; count < 16; count++) begin
            wait_armed();
            align(uniform(100, PERIOD_PS - 100));
            fork
                pair(uniform(-120, 120) * LSB_PS);
                begin
                    #(count * PERIOD_PS + uniform(0, PERIOD_PS - 1));
                    rst_n = 1'b0;
                end
            join
            hold = uniform(1, 3);
            cycles(hold);
            #(PERIOD_PS / 4);
            rst_n = 1'b1;
            if (code !== 8'd128)
                fail($sformatf("code %0d after reset", code));
            convert(uniform(8, 248), 0, uniform(100, PERIOD_PS - 100));
        end
        end_case(16, windows_both, windows_single);

        // Two pairs closer than 250 ns, the second 40 to 240 ns after the first
        begin_case("fast_pairs");
        for (spacing = 40000; spacing <= 240000; spacing += 10000) begin
            wait_armed();
            align(uniform(100, PERIOD_PS - 100));
            fork
                pair(uniform(-120, 120) * LSB_PS);
                #(spacing);
            join
            pair(uniform(-120, 120) * LSB_PS);
            cycles(2 * SETTLED);
        end
        end_case(21, windows_both, windows_single);

        // Bursts of ten pairs at 4, 5, 6.7 and 10 MS/s
        for (spacing = 250000; spacing >= 100000; spacing -= 50000) begin
            begin_case($sformatf("burst_%0dns", spacing / 1000));
            for (burst = 0; burst < 2; burst++) begin
                wait_armed();
                align(uniform(100, PERIOD_PS - 100));
                for (count = 0; count < 10; count++) begin
                    fork
                        pair(uniform(-120, 120) * LSB_PS);
                        #(spacing);
                    join
                end
                cycles(2 * SETTLED);
            end
            if (spacing == 250000)
                end_case(20, 20, 0);
            else
                end_case(20, windows_both, windows_single);
        end

        begin_case("queued_conversions");
        if (queued_count == 0)
            fail("no window ended during a conversion, so the queued transfer was never run");
        $display("case %-24s %5d windows queued", case_name, queued_count);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
