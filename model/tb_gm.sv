// Model Gm from the same two DC input levels as the gm deck, and its wake-up time
`timescale 1ns / 1ps

module tb_gm;
    real  itun;
    real  inp, inn, outp, outn;
    logic pd, clk, ready;
    real  vin_a, vin_b, iout_a, iout_b, gm_us;
    real  gm_final, t_settled, t_ready;
    int   count_a, count_b;

    localparam real STEP_NS = 0.1;

`include "tb_common.svh"

    initial begin
        if (!$value$plusargs("itun=%f", itun)) $fatal(1, "tb_gm: no +itun=AMPS given");
        pd = 1'b1;
        inp = 0.9;
        inn = 0.9;
        #200 pd = 1'b0;
        #2110 inp = 0.95;
        inn = 0.85;
        #400 inp = 0.85;
        inn = 0.95;
    end

    // Levels, averaged over the gm deck's windows
    initial begin
        vin_a = 0.0; vin_b = 0.0; iout_a = 0.0; iout_b = 0.0;
        count_a = 0; count_b = 0;
        t_ready = -1.0;
    end

    always #1 begin
        if ($realtime >= 2460 && $realtime <= 2660) begin
            vin_a += inp - inn; iout_a += outp - outn; count_a++;
        end
        if ($realtime >= 2860 && $realtime <= 3060) begin
            vin_b += inp - inn; iout_b += outp - outn; count_b++;
        end
    end

    always @(posedge ready) t_ready = $realtime;

    // Wake-up: last time the model's Gm lies outside 2 % of its value at 2.3 us
    initial begin
        #2300 gm_final = dut.gm;
        t_settled = 0.0;
    end

    real gm_trace [0:22999];
    always #0.1 begin
        if ($realtime < 2300) gm_trace[int'($realtime * 10.0)] = dut.gm;
    end

    initial begin
        #3100;
        vin_a /= count_a; vin_b /= count_b; iout_a /= count_a; iout_b /= count_b;
        gm_us = (iout_b - iout_a) / (vin_b - vin_a) * 1e6;
        for (int k = 22999; k >= 0; k--) begin
            if (gm_trace[k] < 0.98 * gm_final || gm_trace[k] > 1.02 * gm_final) begin
                t_settled = (k + 1) * 0.1;
                break;
            end
        end
        if (t_ready < 0) $fatal(1, "tb_gm: READY never rose");
        $display("gm_us = %.6f", gm_us);
        $display("wake_us = %.4f", (t_settled - 200.0) * 1e-3);
        $display("ready_us = %.4f", (t_ready - 200.0) * 1e-3);
        $finish;
    end
endmodule
