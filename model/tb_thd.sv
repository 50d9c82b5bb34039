// Model output over a 1 MHz differential sine, written for the THD script
`timescale 1ns / 1ps

module tb_thd;
    real  itun, vpp;
    real  inp, inn, outp, outn;
    logic pd, clk, ready;
    string path;
    int   handle;

    localparam real STEP_NS = 0.25;

`include "tb_common.svh"

    // Sine on each pin in antiphase from 2.9 us, as in the thd deck
    initial begin
        if (!$value$plusargs("itun=%f", itun)) $fatal(1, "tb_thd: no +itun=AMPS given");
        if (!$value$plusargs("vpp=%f", vpp)) $fatal(1, "tb_thd: no +vpp=VOLTS given");
        if (!$value$plusargs("out=%s", path)) $fatal(1, "tb_thd: no +out=FILE given");
        pd = 1'b1;
        inp = 0.9;
        inn = 0.9;
        #200 pd = 1'b0;
    end

    always #0.25 begin
        if ($realtime >= 2900) begin
            inp = 0.9 + vpp / 4.0 * $sin(2.0 * 3.14159265358979 * 1e-3 * ($realtime - 2900));
            inn = 1.8 - inp;
        end
    end

    initial begin
        #3800;
        handle = $fopen(path, "w");
        if (handle == 0) $fatal(1, "tb_thd: cannot write %s", path);
        $fdisplay(handle, "time iout");
        repeat (2051) begin
            $fdisplay(handle, "%.6e %.12e", $realtime * 1e-9, outp - outn);
            #2;
        end
        $fclose(handle);
        $display("gm_us = %.6f", dut.gm * 1e6);
        $finish;
    end
endmodule
