// Sequencer reset test
`timescale 1ns / 1ps

module tb_reset;
    localparam realtime PERIOD = 100.0;

    logic CLK = 1'b0;
    logic PD;
    wire  BIAS_EN, BIAS_EN_N, FG_RESET, FG_RESET_N, TUNE, TUNE_N, PLATE, PLATE_N, READY;

    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;

    healm_seq dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    function automatic logic [8:0] outputs();
        return {BIAS_EN, BIAS_EN_N, FG_RESET, FG_RESET_N, TUNE, TUNE_N, PLATE, PLATE_N, READY};
    endfunction

    // SLEEP values in the order of outputs()
    localparam logic [8:0] SLEEP_OUTPUTS = 9'b01_10_01_01_0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %t: %s", $realtime, what);
        end
    endtask

    task automatic check_sleep(input string when);
        logic [8:0] now = outputs();
        foreach (now[i]) begin
            if ($isunknown(now[i])) begin
                unknown_outputs++;
            end
        end
        check(!$isunknown(now), $sformatf("%s: outputs %b have X or Z", when, now));
        check(now === SLEEP_OUTPUTS, $sformatf("%s: outputs %b, SLEEP is %b", when, now, SLEEP_OUTPUTS));
        check(dut.state == dut.STATE_SLEEP, $sformatf("%s: state decodes to %s", when, dut.state.name()));
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge CLK);
        #(PERIOD / 4);
    endtask

    // An illegal phase is forced while awake. The decode must read SLEEP at once,
    // the outputs must be the SLEEP values after the next clock, and the machine
    // must then wake again from RESET.
    task automatic upset(input logic [2:0] code);
        PD = 1'b0;
        wait_edges(12);
        check(dut.state == dut.STATE_TUNE, "awake in TUNE before the upset");
        dut.phase = code;
        #1;
        check(dut.state == dut.STATE_SLEEP, $sformatf("phase %b decodes to SLEEP", code));
        wait_edges(1);
        check_sleep($sformatf("one clock after phase %b", code));
        wait_edges(1);
        check(dut.state == dut.STATE_RESET, $sformatf("RESET after recovery from phase %b", code));
        check(BIAS_EN === 1'b1 && FG_RESET === 1'b1, "bias on and floating gates in reset");
        PD = 1'b1;
        #1;
        check_sleep("PD high after recovery");
    endtask

    initial begin
        // Power-up with an illegal phase in the state register and PD high
        $timeformat(-9, 1, " ns", 0);
        dut.phase = 3'b010;
        PD = 1'b1;
        wait_edges(2);
        check_sleep("PD high for two clocks from power-up");
        check(dut.phase == dut.PHASE_RESET, "phase register cleared while asleep");
        wait_edges(5);
        check_sleep("PD high for seven clocks");

        // Every illegal phase while awake
        upset(3'b010);
        upset(3'b100);
        upset(3'b101);
        upset(3'b110);

        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures == 0) begin
            $display("PASS: reset test, %0d checks", checks);
            $display("%0d passed, %0d failed", checks - failures, failures);
            $finish;
        end
        $display("%0d passed, %0d failed", checks - failures, failures);
        $fatal(1, "FAIL: reset test, %0d of %0d checks failed", failures, checks);
    end

    initial begin
        #100us;
        $fatal(1, "FAIL: reset test timed out");
    end
endmodule
