// Sequencer order test, on the RTL or on the mapped netlist with GATE_LEVEL
`timescale 1ns / 1ps

module tb_order;
    localparam realtime PERIOD = 100.0;

    // Output delay allowed after an edge; the unit-delay netlist needs a few ns
    localparam realtime SETTLE = 10.0;

    // Rising clock edges after PD falls at which each output moves
    localparam int BIAS_EDGE  = 2;
    localparam int FG_EDGE    = BIAS_EDGE + 5;
    localparam int TUNE_EDGE  = FG_EDGE + 1;
    localparam int READY_EDGE = TUNE_EDGE + 13;

    // Gated clock pulses in one full wake, from the first clock in RESET to READY
    localparam int WAKE_PULSES = READY_EDGE - BIAS_EDGE;

`ifdef GATE_LEVEL
    localparam string LEVEL = "gate level";
`else
    localparam string LEVEL = "rtl";
`endif

    logic CLK = 1'b0;
    logic PD = 1'b1;
    wire  BIAS_EN, BIAS_EN_N, FG_RESET, FG_RESET_N, TUNE, TUNE_N, PLATE, PLATE_N, READY;
    wire  gated_clk;

    int checks = 0;
    int failures = 0;
    int overlaps = 0;
    int complement_errors = 0;
    int gated_pulses = 0;

    realtime pd_fall;
    realtime edge_times[$];
    realtime bias_rise, fg_fall, tune_rise, plate_rise, ready_rise;

    healm_seq dut (.*);

`ifdef GATE_LEVEL
    assign gated_clk = dut.\clock_gate.gclk ;
`else
    assign gated_clk = dut.gated_clk;
`endif

    always #(PERIOD / 2) CLK = ~CLK;

    // Event records
    always @(posedge CLK) edge_times.push_back($realtime);
    always @(posedge gated_clk) gated_pulses++;
    always @(posedge BIAS_EN) if (bias_rise < 0) bias_rise = $realtime;
    always @(negedge FG_RESET) if (fg_fall < 0) fg_fall = $realtime;
    always @(posedge TUNE) if (tune_rise < 0) tune_rise = $realtime;
    always @(posedge PLATE) if (plate_rise < 0) plate_rise = $realtime;
    always @(posedge READY) if (ready_rise < 0) ready_rise = $realtime;

    // Break before make on plate A
    always @(PLATE or TUNE) begin
        if (PLATE === 1'b1 && TUNE !== 1'b1) begin
            overlaps++;
            $display("FAIL at %t: PLATE high while TUNE is low", $realtime);
        end
    end

    // Complementary outputs, sampled mid-cycle
    always @(negedge CLK) begin
        if (BIAS_EN_N !== ~BIAS_EN || FG_RESET_N !== ~FG_RESET || TUNE_N !== ~TUNE
                || PLATE_N !== ~PLATE) begin
            complement_errors++;
            $display("FAIL at %t: an _N output is not the complement", $realtime);
        end
    end

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    function automatic logic [8:0] outputs();
        return {BIAS_EN, BIAS_EN_N, FG_RESET, FG_RESET_N, TUNE, TUNE_N, PLATE, PLATE_N, READY};
    endfunction

    localparam logic [8:0] SLEEP_OUTPUTS = 9'b01_10_01_01_0;
    localparam logic [8:0] READY_OUTPUTS = 9'b10_01_10_10_1;

    // Rising clock edges after the PD fall up to and including time t
    function automatic int edge_index(input realtime t);
        int count = 0;
        foreach (edge_times[i]) begin
            if (edge_times[i] > pd_fall && edge_times[i] <= t) begin
                count++;
            end
        end
        return count;
    endfunction

    function automatic realtime edge_time(input int index);
        int count = 0;
        foreach (edge_times[i]) begin
            if (edge_times[i] > pd_fall) begin
                count++;
                if (count == index) begin
                    return edge_times[i];
                end
            end
        end
        return -1.0;
    endfunction

    task automatic check_edge(input string name, input realtime t, input int expected);
        check(t >= 0, $sformatf("%s moved", name));
        if (t >= 0) begin
            check(edge_index(t) == expected,
                  $sformatf("%s moved at clock %0d after PD fell, expected %0d", name, edge_index(t), expected));
            check(t - edge_time(expected) <= SETTLE,
                  $sformatf("%s moved %0.1f ns after its clock edge", name, t - edge_time(expected)));
        end
    endtask

    task automatic check_asleep(input string when, input int clocks);
        int pulses = gated_pulses;
        check(outputs() === SLEEP_OUTPUTS, $sformatf("%s: outputs %b, SLEEP is %b", when, outputs(), SLEEP_OUTPUTS));
        repeat (clocks) @(posedge CLK);
        #(PERIOD / 4);
        check(gated_pulses == pulses, $sformatf("%s: %0d gated clock pulses in SLEEP", when, gated_pulses - pulses));
        check(outputs() === SLEEP_OUTPUTS, $sformatf("%s: outputs %b after %0d clocks", when, outputs(), clocks));
    endtask

    // PD falls at the given offset after a clock edge. With abort_edge at zero the
    // wake runs to READY; otherwise PD rises again 23 ns after that clock edge.
    task automatic wake(input realtime offset, input int abort_edge);
        int pulses;
        realtime pd_rise;

        @(posedge CLK);
        #(offset);
        bias_rise = -1;
        fg_fall = -1;
        tune_rise = -1;
        plate_rise = -1;
        ready_rise = -1;
        pulses = gated_pulses;
        PD = 1'b0;
        pd_fall = $realtime;

        if (abort_edge > 0) begin
            repeat (abort_edge) @(posedge CLK);
            #23;
            PD = 1'b1;
            pd_rise = $realtime;
            #(SETTLE);
            check(outputs() === SLEEP_OUTPUTS,
                  $sformatf("PD high at clock %0d: outputs %b within %0.0f ns, SLEEP is %b",
                            abort_edge, outputs(), SETTLE, SLEEP_OUTPUTS));
            // PD rises before the falling edge that would raise PLATE
            if (abort_edge <= TUNE_EDGE) begin
                check(plate_rise < 0, $sformatf("PLATE stayed low when PD rose at clock %0d", abort_edge));
            end
            check_asleep($sformatf("PD high at clock %0d", abort_edge), 5);
            return;
        end

        repeat (READY_EDGE + 2) @(posedge CLK);
        check_edge("BIAS_EN", bias_rise, BIAS_EDGE);
        check_edge("FG_RESET", fg_fall, FG_EDGE);
        check_edge("TUNE", tune_rise, TUNE_EDGE);
        check_edge("READY", ready_rise, READY_EDGE);
        check(tune_rise - fg_fall >= PERIOD - 1.0,
              $sformatf("FG_RESET fell %0.1f ns before TUNE rose", tune_rise - fg_fall));
        check(plate_rise > tune_rise, "PLATE rose after TUNE");
        check(plate_rise - edge_time(TUNE_EDGE) >= PERIOD / 2
              && plate_rise - edge_time(TUNE_EDGE) <= PERIOD / 2 + SETTLE,
              $sformatf("PLATE rose %0.1f ns after the TUNE clock edge, expected half a clock",
                        plate_rise - edge_time(TUNE_EDGE)));

        // READY holds with the clock gated
        pulses = gated_pulses - pulses;
        check(pulses == WAKE_PULSES, $sformatf("%0d gated clock pulses in the wake, expected %0d", pulses, WAKE_PULSES));
        pulses = gated_pulses;
        repeat (20) @(posedge CLK);
        #(PERIOD / 4);
        check(gated_pulses == pulses, $sformatf("%0d gated clock pulses after READY", gated_pulses - pulses));
        check(outputs() === READY_OUTPUTS, $sformatf("outputs %b held after READY, expected %b", outputs(), READY_OUTPUTS));
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Power-up asleep
        repeat (2) @(posedge CLK);
        #(PERIOD / 4);
        check_asleep("power-up", 5);

        // Full wake, then PD back high in READY
        wake(37.0, 0);
        @(posedge CLK);
        #23;
        PD = 1'b1;
        #(SETTLE);
        check_asleep("PD high in READY", 5);

        // PD back high in RESET, just after TUNE rose, and in TUNE
        wake(80.0, 4);
        wake(12.0, TUNE_EDGE);
        wake(37.0, 15);

        // Full wake again after the aborted ones
        wake(61.0, 0);

        check(overlaps == 0, $sformatf("%0d times PLATE was high with TUNE low", overlaps));
        check(complement_errors == 0, $sformatf("%0d complement mismatches", complement_errors));

        if (failures == 0) begin
            $display("PASS: order test (%s), %0d checks", LEVEL, checks);
            $display("%0d passed, %0d failed", checks - failures, failures);
            $finish;
        end
        $display("%0d passed, %0d failed", checks - failures, failures);
        $fatal(1, "FAIL: order test (%s), %0d of %0d checks failed", LEVEL, failures, checks);
    end

    initial begin
        #100us;
        $fatal(1, "FAIL: order test (%s) timed out", LEVEL);
    end
endmodule
