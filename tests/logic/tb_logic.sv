// Sequencer bench around the real-number model, on the RTL or on the mapped netlist with GATE_LEVEL
`timescale 1ns / 1ps

module tb_logic;
    localparam realtime PERIOD = 100.0;

    // Output delay allowed after an edge; the unit-delay netlist needs a few ns
    localparam realtime SETTLE = 10.0;

    // Rising clock edges after PD falls at which each state is entered
    localparam int RESET_EDGE   = 2;
    localparam int RELEASE_EDGE = RESET_EDGE + 5;
    localparam int TUNE_EDGE    = RELEASE_EDGE + 1;
    localparam int READY_EDGE   = TUNE_EDGE + 13;

    // Gm settling and repeatability
    localparam real     SETTLED_SHARE = 0.02;
    localparam real     REPEAT_SHARE  = 0.001;
    localparam real     MEASURE_SHARE = 0.01;
    localparam realtime FINAL_DELAY   = 3000.0;
    localparam realtime COMPARE_DELAY = 500.0;

    // Output current taken as zero in SLEEP (A)
    localparam real ZERO_CURRENT = 1e-12;

`ifdef GATE_LEVEL
    localparam string LEVEL = "gate level";
`else
    localparam string LEVEL = "rtl";
`endif

    // Clock, stoppable at either level or driven unknown
    logic clock_free = 1'b0;
    logic clock_on = 1'b0;
    logic clock_hold = 1'bx;
    wire  CLK = clock_on ? clock_free : clock_hold;

    always #(PERIOD / 2) clock_free = ~clock_free;

    logic PD = 1'bx;
    logic READY;
    real  inp = 1.3, inn = 0.4, itun = 37e-6;
    real  outp, outn;

    // The model updates its loop and output pole as exact exponentials over each step, so a
    // 1 ns step follows the same trajectory as its 0.1 ns default and runs ten times faster.
    localparam real MODEL_STEP_NS = 1.0;

    healm_gm #(.STEP_NS(MODEL_STEP_NS)) dut (
        .VDD (1.8), .VSS (0.0), .INP (inp), .INN (inn), .OUTP (outp), .OUTN (outn),
        .VREF (1.0), .TUNP (0.45), .TUNN (0.20), .ITUN (itun),
        .PD (PD), .CLK (CLK), .READY (READY)
    );

    int checks = 0;
    int failures = 0;

    task automatic check(input string name, input bit condition, input string detail);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL %s (%s, %t): %s", name, LEVEL, $realtime, detail);
        end
    endtask

    // Outputs, as the model sees them
    function automatic logic [8:0] outputs();
        return {dut.bias_en, dut.bias_en_n, dut.fg_reset, dut.fg_reset_n, dut.tune, dut.tune_n,
                dut.plate, dut.plate_n, READY};
    endfunction

    localparam logic [8:0] SLEEP_OUTPUTS = 9'b01_10_01_01_0;

    // State read from the outputs alone, so the gate-level netlist is judged the same way.
    // PLATE is left out, since it rises half a clock into TUNE.
    function automatic string state_seen();
        logic [8:0] now = outputs();
        if ($isunknown(now)) return "UNKNOWN";
        if (now === SLEEP_OUTPUTS) return "SLEEP";
        casez (now)
            9'b10_10_01_01_0: return "RESET";
            9'b10_01_01_01_0: return "RELEASE";
            9'b10_01_10_?_?_0: return "TUNE";
            9'b10_01_10_10_1: return "READY";
            default: return "ILLEGAL";
        endcase
    endfunction

    function automatic real output_current();
        return outp - outn;
    endfunction

    function automatic real share_off(input real value, input real reference);
        return (value - reference) / reference;
    endfunction

    // Clock edges, counted on the free-running pin
    int      clocks = 0;
    bit      powered = 0;
    always @(posedge CLK) if (clock_on && powered) clocks++;

    // Break before make on plate A, in both directions
    int overlaps = 0;
    always @(dut.plate or dut.tune) begin
        if (powered && dut.plate === 1'b1 && dut.tune !== 1'b1) begin
            overlaps++;
            $display("FAIL plate_with_tune (%s, %t): PLATE high while TUNE is low", LEVEL, $realtime);
        end
    end

    // Complementary outputs, sampled mid-cycle
    int complement_errors = 0;
    always @(negedge clock_free) begin
        if (powered && (dut.bias_en_n !== ~dut.bias_en || dut.fg_reset_n !== ~dut.fg_reset
                || dut.tune_n !== ~dut.tune || dut.plate_n !== ~dut.plate)) begin
            complement_errors++;
            $display("FAIL complements (%s, %t): an _N output is not the complement", LEVEL, $realtime);
        end
    end

    // Wake records, cleared when PD falls
    int      pd_fall_clock;
    int      fg_fall_clock, tune_rise_clock, ready_rise_clock;
    realtime fg_fall, tune_rise, plate_rise, plate_fall, tune_fall, ready_rise;
    real     ready_gm;
    logic    clock_at_plate;
    string   states[$];
    bit      recording = 0;

    always @(negedge dut.fg_reset) if (recording && fg_fall < 0) begin
        fg_fall = $realtime;
        fg_fall_clock = clocks - pd_fall_clock;
    end
    always @(posedge dut.tune) if (recording && tune_rise < 0) begin
        tune_rise = $realtime;
        tune_rise_clock = clocks - pd_fall_clock;
    end
    always @(posedge dut.plate) if (recording && plate_rise < 0) begin
        plate_rise = $realtime;
        clock_at_plate = CLK;
    end
    always @(posedge READY) if (recording && ready_rise < 0) begin
        ready_rise = $realtime;
        ready_gm = dut.gm;
        ready_rise_clock = clocks - pd_fall_clock;
    end
    always @(negedge dut.plate) if (powered && plate_fall < 0) plate_fall = $realtime;
    always @(negedge dut.tune) if (powered && tune_fall < 0) tune_fall = $realtime;

    always @(posedge CLK) begin
        if (recording && clock_on) begin
            #(PERIOD / 4);
            states.push_back(state_seen());
        end
    end

    // Differential input step just after release, so that the output carries a current to lose
    bit step_at_release = 0;
    always @(negedge dut.fg_reset) begin
        if (step_at_release) begin
            #1;
            inp = 0.95;
            inn = 0.85;
        end
    end

    task automatic wait_clocks(input int count);
        repeat (count) @(posedge clock_free);
        #(PERIOD / 4);
    endtask

    task automatic fall_pd(input realtime offset, input real amps);
        @(posedge clock_free);
        #(offset);
        itun = amps;
        inp = 0.9;
        inn = 0.9;
        fg_fall = -1;
        tune_rise = -1;
        plate_rise = -1;
        ready_rise = -1;
        fg_fall_clock = -1;
        tune_rise_clock = -1;
        ready_rise_clock = -1;
        states.delete();
        pd_fall_clock = clocks;
        recording = 1;
        PD = 1'b0;
    endtask

    // PD high: every output at its SLEEP value within one clock, PLATE down no later than
    // TUNE, no output current, and the macro still asleep three clocks on. PD is an
    // asynchronous reset, so the outputs are also checked before any clock edge can act.
    task automatic rise_pd(input string name);
        logic tune_was_high = dut.tune;
        logic plate_was_high = dut.plate;
        plate_fall = -1;
        tune_fall = -1;
        recording = 0;
        PD = 1'b1;
        #(SETTLE);
        check({name, "/sleep_at_once"}, outputs() === SLEEP_OUTPUTS,
              $sformatf("outputs %b %0.0f ns after PD rose, SLEEP is %b", outputs(), SETTLE, SLEEP_OUTPUTS));
        #(PERIOD - SETTLE);
        check({name, "/sleep_outputs"}, outputs() === SLEEP_OUTPUTS,
              $sformatf("outputs %b one clock after PD rose, SLEEP is %b", outputs(), SLEEP_OUTPUTS));
        check({name, "/no_current"}, output_current() <= ZERO_CURRENT && output_current() >= -ZERO_CURRENT,
              $sformatf("output current %g A one clock after PD rose", output_current()));
        if (tune_was_high === 1'b1 && plate_was_high === 1'b1) begin
            check({name, "/plate_before_tune"}, plate_fall >= 0 && tune_fall >= plate_fall,
                  $sformatf("PLATE fell at %0.3f ns, TUNE at %0.3f ns", plate_fall, tune_fall));
        end
        wait_clocks(3);
        check({name, "/stays_asleep"}, outputs() === SLEEP_OUTPUTS,
              $sformatf("outputs %b three clocks after PD rose", outputs()));
    endtask

    // State order and clock counts of one recorded wake
    task automatic check_order(input string name);
        string expected[$];
        string seen;
        int    mismatch = -1;
        for (int edge_index = 1; edge_index <= READY_EDGE + 1; edge_index++) begin
            if (edge_index < RESET_EDGE) expected.push_back("SLEEP");
            else if (edge_index < RELEASE_EDGE) expected.push_back("RESET");
            else if (edge_index < TUNE_EDGE) expected.push_back("RELEASE");
            else if (edge_index < READY_EDGE) expected.push_back("TUNE");
            else expected.push_back("READY");
        end
        foreach (expected[i]) begin
            if (mismatch < 0 && (i >= states.size() || states[i] != expected[i])) mismatch = i;
        end
        if (mismatch >= 0) begin
            seen = "";
            foreach (states[i]) seen = {seen, " ", states[i]};
            check({name, "/state_order"}, 0,
                  $sformatf("clock %0d after PD fell should read %s; clocks 1 on read%s",
                            mismatch + 1, expected[mismatch], seen));
        end else begin
            check({name, "/state_order"}, 1, "");
        end
        check({name, "/reset_clocks"}, fg_fall_clock - RESET_EDGE == 5,
              $sformatf("RESET lasted %0d clocks", fg_fall_clock - RESET_EDGE));
        check({name, "/release_clocks"}, tune_rise_clock - fg_fall_clock == 1,
              $sformatf("RELEASE lasted %0d clocks", tune_rise_clock - fg_fall_clock));
        check({name, "/tune_clocks"}, ready_rise_clock - tune_rise_clock == 13,
              $sformatf("TUNE lasted %0d clocks", ready_rise_clock - tune_rise_clock));
        check({name, "/fg_before_tune"}, fg_fall >= 0 && tune_rise - fg_fall >= PERIOD - SETTLE,
              $sformatf("FG_RESET fell %0.1f ns before TUNE rose", tune_rise - fg_fall));
        check({name, "/plate_half_clock"},
              plate_rise - tune_rise >= PERIOD / 2 - SETTLE && plate_rise - tune_rise <= PERIOD / 2 + SETTLE,
              $sformatf("PLATE rose %0.1f ns after TUNE, expected half a clock", plate_rise - tune_rise));
        check({name, "/plate_falling_edge"}, clock_at_plate === 1'b0,
              $sformatf("CLK was %b when PLATE rose", clock_at_plate));
    endtask

    // One wake to READY. Returns the READY delay in clocks and Gm at COMPARE_DELAY after READY;
    // with settle set, Gm is also followed to FINAL_DELAY after READY.
    task automatic full_wake(input string name, input real amps, input bit settle,
                             output int ready_clocks, output real gm_compare);
        real     gm_ready, gm_final, gm_low, gm_high;
        realtime hold;

        fall_pd(37.0, amps);
        fork
            @(posedge READY);
            #(PERIOD * (READY_EDGE + 4));
        join_any
        disable fork;
        ready_clocks = ready_rise_clock;
        check({name, "/ready"}, ready_rise >= 0, "READY never rose");
        if (ready_rise < 0) begin
            gm_compare = 0.0;
            rise_pd({name, "/sleep"});
            return;
        end
        gm_ready = ready_gm;
        wait_clocks(2);
        recording = 0;
        check_order(name);

        hold = settle ? FINAL_DELAY : COMPARE_DELAY;
        gm_low = gm_ready;
        gm_high = gm_ready;
        while ($realtime < ready_rise + hold) begin
            #(PERIOD / 10);
            if (dut.gm < gm_low) gm_low = dut.gm;
            if (dut.gm > gm_high) gm_high = dut.gm;
            if ($realtime <= ready_rise + COMPARE_DELAY) gm_compare = dut.gm;
        end
        gm_final = dut.gm;
        if (settle) begin
            check({name, "/gm_at_ready"}, gm_final > 0 && share_off(gm_ready, gm_final) <= SETTLED_SHARE
                  && share_off(gm_ready, gm_final) >= -SETTLED_SHARE,
                  $sformatf("Gm %0.3f uS when READY rose, %0.3f uS 3 us later", gm_ready * 1e6, gm_final * 1e6));
            check({name, "/gm_after_ready"}, gm_final > 0 && share_off(gm_low, gm_final) >= -SETTLED_SHARE
                  && share_off(gm_high, gm_final) <= SETTLED_SHARE,
                  $sformatf("Gm between %0.3f and %0.3f uS after READY, final %0.3f uS",
                            gm_low * 1e6, gm_high * 1e6, gm_final * 1e6));
            $display("%s: READY %0d clocks after PD fell, Gm %0.3f uS at READY, %0.3f uS 3 us later",
                     name, ready_clocks, gm_ready * 1e6, gm_final * 1e6);
        end
    endtask

    // Gm from the output current over the +-0.1 V chord, which is the model's own definition
    // of Gm, against the model's dut.gm over the same windows
    task automatic measure_gm(input string name);
        real current_low = 0.0, current_high = 0.0, gm_sum = 0.0, gm_measured;
        int  samples = 0;

        inp = 0.85;
        inn = 0.95;
        #200;
        repeat (200) begin
            #1;
            current_low += output_current();
            gm_sum += dut.gm;
            samples++;
        end
        inp = 0.95;
        inn = 0.85;
        #200;
        repeat (200) begin
            #1;
            current_high += output_current();
            gm_sum += dut.gm;
        end
        inp = 0.9;
        inn = 0.9;
        gm_measured = (current_high - current_low) / samples / 0.2;
        gm_sum = gm_sum / (2 * samples);
        check({name, "/output_gm"}, share_off(gm_measured, gm_sum) <= MEASURE_SHARE
              && share_off(gm_measured, gm_sum) >= -MEASURE_SHARE,
              $sformatf("output current gives %0.3f uS, the model's Gm is %0.3f uS",
                        gm_measured * 1e6, gm_sum * 1e6));
    endtask

    // Later wakes at 10 uA against the first
    int  first_clocks;
    real first_gm;

    task automatic repeat_wake(input string name);
        int  clocks_now;
        real gm_now;
        full_wake(name, 10e-6, 0, clocks_now, gm_now);
        check({name, "/ready_clocks"}, clocks_now == first_clocks,
              $sformatf("READY after %0d clocks, first wake %0d", clocks_now, first_clocks));
        check({name, "/gm"}, share_off(gm_now, first_gm) <= REPEAT_SHARE && share_off(gm_now, first_gm) >= -REPEAT_SHARE,
              $sformatf("Gm %0.4f uS, first wake %0.4f uS", gm_now * 1e6, first_gm * 1e6));
        rise_pd({name, "/sleep"});
    endtask

    // PD rises at a phase after the given clock edge of a wake (edge 0 is the one PD fell after)
    // The clock is held at level for 2 us in SLEEP and restarted on the matching edge, so
    // CLK itself never glitches
    task automatic stop_clock(input logic level, input string name);
        if (level) @(posedge clock_free);
        else @(negedge clock_free);
        clock_hold = level;
        clock_on = 1'b0;
        #2000;
        check({name, "/sleep_outputs"}, outputs() === SLEEP_OUTPUTS, $sformatf("outputs %b", outputs()));
        if (level) @(posedge clock_free);
        else @(negedge clock_free);
        clock_on = 1'b1;
        wait_clocks(2);
        repeat_wake(name);
    endtask

    task automatic abort(input string state, input int edge_index, input realtime phase);
        string name = $sformatf("pd_in_%s/clock_%0d+%0.0fns", state, edge_index, phase);
        step_at_release = 1;
        fall_pd(20.0, 10e-6);
        if (edge_index > 0) begin
            repeat (edge_index) @(posedge clock_free);
            #(phase);
        end else begin
            #(phase - 20.0);
        end
        if (phase > 0.0) begin
            check({name, "/state"}, state_seen() == state, $sformatf("state %s before PD rose", state_seen()));
        end
        if (fg_fall >= 0 && $realtime - fg_fall >= 40.0) begin
            check({name, "/live_current"}, output_current() > 0.5 * dut.gm * 0.1,
                  $sformatf("output current %g A before PD rose", output_current()));
        end
        rise_pd(name);
        step_at_release = 0;
    endtask

    initial begin
        int         clocks_now;
        real        gm_now;
        logic [8:0] settled;

        $timeformat(-9, 1, " ns", 0);

        // Power-up with CLK and PD unknown, then floating, then PD high
        #300;
        clock_hold = 1'bz;
        PD = 1'bz;
        itun = 0.0;
        inp = 0.2;
        inn = 1.6;
        #300;
        PD = 1'b1;
        #(PERIOD);
        @(negedge clock_free);
        clock_on = 1'b1;
        clock_hold = 1'b0;
        repeat (2) @(posedge clock_free);
        #(PERIOD / 4);
        powered = 1;
        // Icarus misreads $isunknown of a function call, so the outputs go through a variable
        settled = outputs();
        check("power_up/no_unknown", !$isunknown(settled), $sformatf("outputs %b two clocks after PD rose", settled));
        check("power_up/sleep_outputs", outputs() === SLEEP_OUTPUTS,
              $sformatf("outputs %b, SLEEP is %b", outputs(), SLEEP_OUTPUTS));
        check("power_up/no_current", output_current() <= ZERO_CURRENT && output_current() >= -ZERO_CURRENT,
              $sformatf("output current %g A", output_current()));
        wait_clocks(3);

        // Settled Gm at READY, the first wake at 10 uA being the reference for later wakes
        full_wake("wake_10uA", 10e-6, 1, first_clocks, first_gm);
        measure_gm("wake_10uA");
        rise_pd("wake_10uA/sleep");
        full_wake("wake_5uA", 5e-6, 1, clocks_now, gm_now);
        rise_pd("wake_5uA/sleep");
        full_wake("wake_20uA", 20e-6, 1, clocks_now, gm_now);
        rise_pd("wake_20uA/sleep");

        // Second wake
        repeat_wake("second_wake");

        // PD in every state and at several clock phases
        abort("SLEEP", 0, 60.0);
        abort("SLEEP", 1, 3.0);
        abort("SLEEP", 1, 50.0);
        abort("SLEEP", 1, 97.0);
        abort("RESET", 2, 3.0);
        abort("RESET", 4, 0.0);
        abort("RESET", 4, 50.0);
        abort("RESET", 6, 97.0);
        abort("RELEASE", 7, 3.0);
        abort("RELEASE", 7, 50.0);
        abort("RELEASE", 7, 97.0);
        abort("TUNE", 8, 3.0);
        abort("TUNE", 8, 50.0);
        abort("TUNE", 8, 52.0);
        abort("TUNE", 14, 0.0);
        abort("TUNE", 20, 97.0);
        abort("READY", 21, 3.0);
        abort("READY", 21, 50.0);
        abort("READY", 24, 0.0);
        abort("READY", 26, 97.0);
        repeat_wake("wake_after_pd");

        // Clock stopped low, then high, in SLEEP
        stop_clock(1'b0, "clock_stopped_low");
        stop_clock(1'b1, "clock_stopped_high");

        check("plate_with_tune", overlaps == 0, $sformatf("%0d times PLATE was high with TUNE low", overlaps));
        check("complements", complement_errors == 0, $sformatf("%0d complement mismatches", complement_errors));

        $display("logic bench (%s): %0d checks, %0d failed", LEVEL, checks, failures);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #200us;
        $fatal(1, "logic bench (%s) timed out", LEVEL);
    end
endmodule
