// Model instance and the bench harness's clock, shared by the model's testbenches
    healm_gm #(.STEP_NS(STEP_NS)) dut (
        .VDD (1.8), .VSS (0.0), .INP (inp), .INN (inn), .OUTP (outp), .OUTN (outn),
        .VREF (1.0), .TUNP (0.45), .TUNN (0.20), .ITUN (itun),
        .PD (pd), .CLK (clk), .READY (ready)
    );

    // 10 MHz, first rising edge at 25.5 ns as in the bench harness
    initial begin
        clk = 1'b0;
        #25;
        forever begin
            #0.5 clk = 1'b1;
            #50 clk = 1'b0;
            #49.5;
        end
    end
