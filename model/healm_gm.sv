// Real-number model of the Healm macro. The sequencer is the RTL itself; the analog part
// is a set of laws fitted to block runs of the transistor circuit. The tuning loop moves
// dv = VF2 - VF1 towards the balance where the replica's current difference meets 4 ITUN,
// and the main pair's Gm is its own law at that dv, with a single output pole, a static
// odd-order nonlinearity and a slow drift of the floating gates.
`timescale 1ns / 1ps

module healm_gm #(
    parameter real STEP_NS = 0.1
) (
    input  real  VDD,
    input  real  VSS,
    input  real  INP,
    input  real  INN,
    output real  OUTP,
    output real  OUTN,
    input  real  VREF,
    input  real  TUNP,
    input  real  TUNN,
    input  real  ITUN,
    input  logic PD,
    input  logic CLK,
    output logic READY
);
    // Fitted parameters, loaded from the file named by +healm_params=FILE
    real vt_fit;                        // replica step of the law run (V)
    real gm_law [0:3];                  // ln Gm(dv) of the main pair, Gm in S
    real rep_law [0:3];                 // ln (I_A - I_B)(dv) of the replica, in A
    real dv_min, dv_max;                // dv range of the law run (V)
    real tune_gain;                     // balance: I_A - I_B = tune_gain 4 ITUN + tune_offset
    real tune_offset;                   // (A)
    real loop_delay;                    // from PLATE to the first move of VF2 (s)
    real loop_tau [0:2];                // first-order settling, in ln(ITUN / 10 uA) (s)
    real pole_hz;                       // output pole (Hz)
    real hd2;                           // second-order term (1/V)
    real hd3 [0:2];                     // third-order term, in ln(Gm / 40 uS) (1/V^2)
    real hd5;                           // fifth-order term (1/V^4)
    real drift_rate;                    // d ln Gm / dt after release (1/s)

    // Sequencer
    logic bias_en, bias_en_n, fg_reset, fg_reset_n, tune, tune_n, plate, plate_n;

    healm_seq sequencer (
        .CLK        (CLK),
        .PD         (PD),
        .BIAS_EN    (bias_en),
        .BIAS_EN_N  (bias_en_n),
        .FG_RESET   (fg_reset),
        .FG_RESET_N (fg_reset_n),
        .TUNE       (tune),
        .TUNE_N     (tune_n),
        .PLATE      (plate),
        .PLATE_N    (plate_n),
        .READY      (READY)
    );

    // Parameter file
    function automatic void load_params();
        string path, name;
        int    handle, fields, count;
        real   value;

        if (!$value$plusargs("healm_params=%s", path)) begin
            $fatal(1, "healm_gm: no +healm_params=FILE given");
        end
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $fatal(1, "healm_gm: cannot open %s", path);
        end
        count = 0;
        while (!$feof(handle)) begin
            fields = $fscanf(handle, "%s %f\n", name, value);
            if (fields == 2 && name.substr(0, 0) != "#") begin
                set_param(name, value);
                count++;
            end else if (fields == 2 || fields == 1) begin
                void'($fgets(name, handle));
            end
        end
        $fclose(handle);
        if (count != 26) begin
            $fatal(1, "healm_gm: %s holds %0d parameters, expected 26", path, count);
        end
    endfunction

    function automatic void set_param(string name, real value);
        if (name == "vt_fit") vt_fit = value;
        else if (name == "gm_law0") gm_law[0] = value;
        else if (name == "gm_law1") gm_law[1] = value;
        else if (name == "gm_law2") gm_law[2] = value;
        else if (name == "gm_law3") gm_law[3] = value;
        else if (name == "rep_law0") rep_law[0] = value;
        else if (name == "rep_law1") rep_law[1] = value;
        else if (name == "rep_law2") rep_law[2] = value;
        else if (name == "rep_law3") rep_law[3] = value;
        else if (name == "dv_min") dv_min = value;
        else if (name == "dv_max") dv_max = value;
        else if (name == "tune_gain") tune_gain = value;
        else if (name == "tune_offset") tune_offset = value;
        else if (name == "loop_delay") loop_delay = value;
        else if (name == "loop_tau0") loop_tau[0] = value;
        else if (name == "loop_tau1") loop_tau[1] = value;
        else if (name == "loop_tau2") loop_tau[2] = value;
        else if (name == "pole_hz") pole_hz = value;
        else if (name == "hd2") hd2 = value;
        else if (name == "hd3_0") hd3[0] = value;
        else if (name == "hd3_1") hd3[1] = value;
        else if (name == "hd3_2") hd3[2] = value;
        else if (name == "hd5") hd5 = value;
        else if (name == "drift_rate") drift_rate = value;
        else if (name == "vdd") begin end
        else if (name == "temp") begin end
        else $fatal(1, "healm_gm: unknown parameter %s", name);
    endfunction

    // Laws
    function automatic real gm_main(real dv);
        return $exp(gm_law[0] + dv * (gm_law[1] + dv * (gm_law[2] + dv * gm_law[3])));
    endfunction

    function automatic real replica_current(real dv, real vt);
        return vt / vt_fit * $exp(rep_law[0] + dv * (rep_law[1] + dv * (rep_law[2] + dv * rep_law[3])));
    endfunction

    // Balance by bisection; the replica's current falls as dv rises
    function automatic real balance_dv(real itun, real vt);
        real target, low, high, middle;

        target = tune_gain * 4.0 * itun + tune_offset;
        low = dv_min;
        high = dv_max;
        if (replica_current(low, vt) < target) return low;
        if (replica_current(high, vt) > target) return high;
        repeat (40) begin
            middle = 0.5 * (low + high);
            if (replica_current(middle, vt) > target) low = middle;
            else high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    function automatic real settle_tau(real itun);
        real x;
        x = $ln(itun / 10e-6);
        return loop_tau[0] + x * (loop_tau[1] + x * loop_tau[2]);
    endfunction

    // Static transfer, normalised so that its +-0.1 V chord is 1
    function automatic real transfer(real v, real gm);
        real x, c3, chord;
        x = $ln(gm / 40e-6);
        c3 = hd3[0] + x * (hd3[1] + x * hd3[2]);
        chord = 1.0 + c3 * 0.01 + hd5 * 1e-4;
        return (v + hd2 * v * v + c3 * v * v * v + hd5 * v * v * v * v * v) / chord;
    endfunction

    // Analog state
    real dv;                            // VF2 - VF1 (V)
    real dv_target;
    real gm;                            // present Gm (S)
    real vin_zero;                      // differential input stored at release (V)
    real iout;                          // OUTP - OUTN after the pole (A)
    real t_release, t_plate;            // (s)
    real now, step, alpha, vt, itun_pin, vin;
    logic released, plated;

    initial begin
        load_params();
        dv = 0.0;
        gm = 0.0;
        iout = 0.0;
        vin_zero = 0.0;
        released = 1'b0;
        plated = 1'b0;
        OUTP = 0.0;
        OUTN = 0.0;
    end

    // Time step
    always #(STEP_NS) begin
        now = $realtime * 1e-9;
        step = STEP_NS * 1e-9;
        vt = TUNP - TUNN;
        itun_pin = (ITUN > 1e-9) ? ITUN : 1e-9;
        vin = INP - INN;

        // Sleep and reset: no output, floating gates follow the input. An unknown control
        // counts as sleep, as the sequencer's own decode does.
        if (bias_en !== 1'b1 || fg_reset !== 1'b0) begin
            released = 1'b0;
            plated = 1'b0;
            dv = 0.0;
            gm = 0.0;
            vin_zero = vin;
        end else begin
            if (!released) begin
                released = 1'b1;
                t_release = now;
                vin_zero = vin;
            end
            if (plate === 1'b1 && !plated) begin
                plated = 1'b1;
                t_plate = now;
            end

            // Tuning loop, first order towards the balance after its dead time
            if (plated && now > t_plate + loop_delay) begin
                dv_target = balance_dv(itun_pin, vt);
                dv = dv + (dv_target - dv) * (1.0 - $exp(-step / settle_tau(itun_pin)));
            end

            gm = gm_main(dv) * (1.0 + drift_rate * (now - t_release));
        end

        // Output pole
        alpha = 1.0 - $exp(-2.0 * 3.14159265358979 * pole_hz * step);
        iout = iout + alpha * ((gm > 0.0 ? gm * transfer(vin - vin_zero, gm) : 0.0) - iout);
        OUTP = 0.5 * iout;
        OUTN = -0.5 * iout;
    end
endmodule
