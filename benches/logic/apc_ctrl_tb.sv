// APC counter testbench

`timescale 1ns / 1ps

module apc_ctrl_tb;

    localparam real PERIOD = 4.0;
    localparam int  PREAMBLE = 2;
    localparam int  MINIMUM_GAP = 6;
    localparam int  SOAK_BURSTS = 4000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       burst_en = 1'b0;
    logic       pwr_dn = 1'b0;
    logic       dec = 1'bx;
    logic [5:0] init = 6'd30;

    logic       strobe, rst_int, smp;
    logic [5:0] code;
    logic       expected_strobe, expected_rst_int, expected_smp;
    logic [5:0] expected_code;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    int seed = 20261220;

    // Release monitor
    int   edge_index = 0;
    int   burst_seen_at = -1;
    int   release_delay = -1;
    int   strobe_count = 0;
    int   release_count = 0;
    logic last_rst_int = 1'b1;
    logic last_burst_en = 1'b0;

    apc_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .burst_en (burst_en),
        .pwr_dn   (pwr_dn),
        .dec      (dec),
        .init     (init),
        .strobe   (strobe),
        .rst_int  (rst_int),
        .smp      (smp),
        .code     (code)
    );

    apc_ctrl_model model (
        .clk      (clk),
        .rst_n    (rst_n),
        .burst_en (burst_en),
        .pwr_dn   (pwr_dn),
        .dec      (dec),
        .init     (init),
        .strobe   (expected_strobe),
        .rst_int  (expected_rst_int),
        .smp      (expected_smp),
        .code     (expected_code)
    );

    always #(PERIOD / 2) clk = !clk;

    // Record a failure
    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= 20)
            $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // Compare with the model
    task automatic compare(input string where);
        checks = checks + 1;
        if (strobe !== expected_strobe || rst_int !== expected_rst_int ||
            smp !== expected_smp || code !== expected_code)
            fail($sformatf("%s: strobe rst_int smp code %b %b %b %0d, model %b %b %b %0d",
                           where, strobe, rst_int, smp, code,
                           expected_strobe, expected_rst_int, expected_smp, expected_code));
    endtask

    // Count unknown output bits
    task automatic count_unknown();
        logic [8:0] outputs;
        outputs = {strobe, rst_int, smp, code};
        for (int i = 0; i < 9; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown_outputs = unknown_outputs + 1;
    endtask

    // Check after every edge
    always @(posedge clk) begin
        edge_index = edge_index + 1;
        if (burst_en && !last_burst_en)
            burst_seen_at = edge_index;
        last_burst_en = burst_en;
        #0.5;
        compare("edge");
        if (last_rst_int && !rst_int) begin
            release_count = release_count + 1;
            release_delay = edge_index - burst_seen_at;
        end
        last_rst_int = rst_int;
        if (strobe)
            strobe_count = strobe_count + 1;
    end

    // Random integer in a range
    function automatic int pick(input int low, input int high);
        int r;
        r = $random(seed);
        if (r < 0)
            r = -r;
        return low + r % (high - low + 1);
    endfunction

    // Drive a burst
    // burst_en stays high for the preamble and then the data, in cycles.
    task automatic burst(input int data_cycles);
        burst_en = 1'b1;
        repeat (PREAMBLE + data_cycles) @(negedge clk);
        burst_en = 1'b0;
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    // Drive a burst and check its step
    task automatic burst_and_check(input int data_cycles, input int gap, input logic direction,
                                   input int expected);
        dec = direction;
        burst(data_cycles);
        idle(gap);
        if (code !== expected)
            fail($sformatf("code %0d after burst, expected %0d", code, expected));
    endtask

    // Reset with a new init
    task automatic reset_to(input logic [5:0] value);
        init = value;
        #1.1 rst_n = 1'b0;
        #0.2;
        compare("reset");
        @(negedge clk);
        rst_n = 1'b1;
        idle(10);
    endtask

    // Raise pwr_dn between edges
    // Called at an edge or between edges; pwr_dn falls 1.1 ns after the
    // last edge that it spans.
    task automatic power_down_pulse(input int hold_cycles);
        #1.3 pwr_dn = 1'b1;
        repeat (hold_cycles) @(posedge clk);
        #1.1 pwr_dn = 1'b0;
    endtask

    // Check one release delay
    task automatic expect_release(input int gap, input int expected_delay);
        burst(8);
        idle(gap);
        release_delay = -1;
        burst(8);
        idle(MINIMUM_GAP);
        if (release_delay != expected_delay)
            fail($sformatf("gap %0d: release %0d edges after burst_en, expected %0d",
                           gap, release_delay, expected_delay));
    endtask

    // Data cycles of a burst
    function automatic int data_cycles(input int bits, input int rate_mbps);
        return bits * 250 / rate_mbps;
    endfunction

    int code_before;
    int strobes_before;
    int value;
    int gap;
    int length;

    initial begin
        // Reset with no clock edge and an unknown decision
        $display("reset: outputs before, during and after rst_n");
        init = 6'd30;
        #0.5 rst_n = 1'b0;
        #0.5;
        count_unknown();
        compare("asynchronous reset");
        idle(3);
        count_unknown();
        rst_n = 1'b1;
        for (int i = 0; i < 20; i++) begin
            @(negedge clk);
            count_unknown();
        end
        if (code !== 6'd30)
            fail($sformatf("code %0d after reset, expected 30", code));
        $display("reset: unknown_outputs %0d, failures %0d", unknown_outputs, failures);

        // Count up into saturation
        $display("count: up from 60 to 63 and down to 0");
        reset_to(6'd60);
        burst_and_check(8, 20, 1'b0, 61);
        burst_and_check(16, 20, 1'b0, 62);
        burst_and_check(8, 20, 1'b0, 63);
        burst_and_check(16, 20, 1'b0, 63);
        burst_and_check(8, 20, 1'b0, 63);

        // Count down into saturation
        for (int i = 62; i >= 0; i--)
            burst_and_check(8, MINIMUM_GAP, 1'b1, i);
        burst_and_check(8, MINIMUM_GAP, 1'b1, 0);
        burst_and_check(16, MINIMUM_GAP, 1'b1, 0);

        // Count up through the range
        for (int i = 1; i <= 63; i++)
            burst_and_check(16, MINIMUM_GAP, 1'b0, i);
        burst_and_check(16, MINIMUM_GAP, 1'b0, 63);
        reset_to(6'd1);
        burst_and_check(8, MINIMUM_GAP, 1'b1, 0);
        burst_and_check(8, MINIMUM_GAP, 1'b1, 0);
        burst_and_check(8, MINIMUM_GAP, 1'b0, 1);
        $display("count: failures %0d", failures);

        // Sample dec at the second strobe cycle only
        $display("decision: dec flips between the strobe cycles");
        reset_to(6'd30);
        for (int i = 0; i < 20; i++) begin
            code_before = code;
            dec = 1'b0;
            burst(8);
            @(negedge clk);
            dec = 1'b1;
            idle(MINIMUM_GAP);
            if (code !== code_before - 1)
                fail($sformatf("code %0d, expected %0d from dec at cycle 2", code, code_before - 1));
        end
        $display("decision: failures %0d", failures);

        // Bursts of 32 and 64 bits at the minimum and random gaps
        $display("bursts: 32 and 64 bits, 500 Mb/s and 1 Gb/s");
        reset_to(6'd30);
        for (int i = 0; i < 200; i++) begin
            length = data_cycles((i % 2) ? 64 : 32, (i % 4 < 2) ? 1000 : 500);
            gap = (i % 3 == 0) ? MINIMUM_GAP : pick(MINIMUM_GAP, 40);
            dec = pick(0, 1);
            burst(length);
            idle(gap);
        end
        for (int gap_cycles = MINIMUM_GAP; gap_cycles < MINIMUM_GAP + 4; gap_cycles++)
            expect_release(gap_cycles, 0);
        $display("bursts: failures %0d", failures);

        // Too-short gaps delay the release
        $display("short gap: release waits for five rest cycles");
        for (int gap_cycles = 1; gap_cycles < MINIMUM_GAP; gap_cycles++)
            expect_release(gap_cycles, MINIMUM_GAP - gap_cycles);
        strobes_before = strobe_count;
        dec = 1'b0;
        code_before = code;
        burst(8);
        idle(1);
        burst(8);
        idle(1);
        burst(16);
        idle(MINIMUM_GAP);
        if (strobe_count - strobes_before != 3 || code !== code_before + 3)
            fail($sformatf("back-to-back bursts gave %0d strobes and code %0d, expected 3 and %0d",
                           strobe_count - strobes_before, code, code_before + 3));
        $display("short gap: failures %0d", failures);

        // Long idle gaps
        $display("long gap: idle up to 5000 cycles");
        for (int i = 0; i < 4; i++) begin
            dec = i % 2;
            burst(16);
            idle(500 + 1500 * i);
            if (!rst_int || !smp || strobe)
                fail("node not parked in a long gap");
        end
        $display("long gap: failures %0d", failures);

        // Power-down in the gap
        $display("power-down: gap cycles 1, 4 and 7, and mid-burst");
        for (int cycle = 1; cycle <= 7; cycle = cycle + 3) begin
            for (int hold = 1; hold <= 12; hold = hold + 11) begin
                dec = 1'b0;
                code_before = code;
                burst(16);
                repeat (cycle) @(posedge clk);
                power_down_pulse(hold);
                idle(2);
                value = code;
                idle(MINIMUM_GAP + 2);
                burst(8);
                idle(MINIMUM_GAP);
                if (value != code_before + 1)
                    fail($sformatf("power-down at gap cycle %0d: code %0d, expected %0d",
                                   cycle, value, code_before + 1));
            end
        end

        // Power-down in a burst, held over its end
        for (int offset = 1; offset <= 10; offset++) begin
            dec = 1'b1;
            code_before = code;
            strobes_before = strobe_count;
            burst_en = 1'b1;
            repeat (offset) @(posedge clk);
            fork
                power_down_pulse(12);
                begin
                    idle(PREAMBLE + 6);
                    burst_en = 1'b0;
                end
            join
            idle(MINIMUM_GAP);
            if (code !== code_before || strobe_count != strobes_before)
                fail($sformatf("burst cut at cycle %0d: code %0d, %0d strobes",
                               offset, code, strobe_count - strobes_before));
        end

        // Power-down around the end of a burst
        // A pwr_dn that the first stage catches by the strobe edge stops the
        // strobe, so no strobe is left without its count.
        for (int shift = -3; shift <= 2; shift++) begin
            dec = 1'b0;
            code_before = code;
            strobes_before = strobe_count;
            burst_en = 1'b1;
            fork
                begin
                    idle(PREAMBLE + 8);
                    burst_en = 1'b0;
                end
                begin
                    idle(PREAMBLE + 8 + shift);
                    power_down_pulse(10);
                end
            join
            idle(MINIMUM_GAP);
            value = (shift >= 0) ? 1 : 0;
            if (code !== code_before + value || strobe_count - strobes_before != value)
                fail($sformatf("pwr_dn %0d cycles from the burst end: code step %0d, %0d strobes",
                               shift, code - code_before, strobe_count - strobes_before));
        end

        // Short power-down in a long burst
        for (int offset = 1; offset <= 20; offset += 3) begin
            for (int hold = 1; hold <= 3; hold++) begin
                dec = 1'b0;
                code_before = code;
                strobes_before = strobe_count;
                value = release_count;
                burst_en = 1'b1;
                repeat (offset) @(posedge clk);
                power_down_pulse(hold);
                idle(PREAMBLE + 32 - offset);
                burst_en = 1'b0;
                idle(MINIMUM_GAP);
                if (code !== code_before || strobe_count != strobes_before || release_count != value + 1)
                    fail($sformatf("pulse at burst cycle %0d: code %0d, %0d strobes, %0d releases",
                                   offset, code, strobe_count - strobes_before,
                                   release_count - value));
            end
        end
        idle(20);
        $display("power-down: failures %0d", failures);

        // Release after power-down obeys the rest time
        $display("power-down: release waits for the rest time");
        for (int wait_cycles = 0; wait_cycles < 10; wait_cycles++) begin
            power_down_pulse(8);
            @(negedge clk);
            idle(wait_cycles);
            release_delay = -1;
            burst(8);
            idle(MINIMUM_GAP);
            if (release_delay != ((wait_cycles < MINIMUM_GAP) ? MINIMUM_GAP - wait_cycles : 0))
                fail($sformatf("release %0d edges after burst_en, %0d cycles after power-down",
                               release_delay, wait_cycles));
        end
        $display("power-down: failures %0d", failures);

        // Reset in a burst
        // With burst_en still high after rst_n rises, the cut burst is skipped.
        $display("reset: rst_n in a burst");
        for (int offset = 0; offset < 12; offset++) begin
            dec = offset % 2;
            burst_en = 1'b1;
            idle(offset);
            init = 6'd10 + offset;
            #1.5 rst_n = 1'b0;
            #0.3;
            compare("reset in a burst");
            if (code !== init || !rst_int || !smp || strobe)
                fail("outputs not parked in reset");
            @(negedge clk);
            if (offset % 2 == 0)
                burst_en = 1'b0;
            idle(2);
            value = release_count;
            strobes_before = strobe_count;
            rst_n = 1'b1;
            idle(MINIMUM_GAP + 8);
            burst_en = 1'b0;
            idle(MINIMUM_GAP);
            if (code !== init || release_count != value || strobe_count != strobes_before)
                fail($sformatf("after reset: code %0d, expected %0d, %0d releases, %0d strobes",
                               code, init, release_count - value, strobe_count - strobes_before));
            burst(16);
            idle(MINIMUM_GAP);
        end
        $display("reset: failures %0d", failures);

        // Random soak
        $display("soak: %0d random bursts", SOAK_BURSTS);
        for (int i = 0; i < SOAK_BURSTS; i++) begin
            dec = pick(0, 1);
            length = pick(0, 40);
            burst_en = 1'b1;
            for (int j = 0; j < length; j++) begin
                @(negedge clk);
                if (pick(0, 3) == 0)
                    dec = !dec;
                if (pick(0, 199) == 0)
                    power_down_pulse(pick(0, 4));
            end
            burst_en = 1'b0;
            case (pick(0, 19))
                0: power_down_pulse(pick(0, 20));
                1: begin
                    init = pick(0, 63);
                    #0.9 rst_n = 1'b0;
                    idle(pick(0, 3));
                    #0.7 rst_n = 1'b1;
                end
                2: idle(pick(100, 400));
                default: ;
            endcase
            idle(pick(0, 12));
            if (i % 1000 == 999)
                $display("soak: %0d bursts, failures %0d", i + 1, failures);
        end

        idle(20);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
