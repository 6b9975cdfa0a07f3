// Real-number model of the ccl_lpf3 ladder, its four conveyors and the test multiplexer.
`timescale 1ps / 1fs

module ccl_lpf3 (
    input  real        inp,     // source voltage at the inp pin, V (R_S is inside, as in the circuit)
    input  real        vcm,     // ladder common mode from the bench, V
    input  logic [2:0] trim,    // trim0..trim2
    input  logic [3:0] sel,     // tm_seq select lines (one-hot in test mode, 0000 otherwise)
    output real        out,     // ladder output, with the 1 pF next stage inside the model
    output real        test_x,  // X of the selected conveyor, 0.0 when none is selected
    output real        test_y   // Y of the selected conveyor, 0.0 when none is selected
);

    // PARAMETERS
    // Read once at time zero from the file named by +ccl_lpf3_params= (default ccl_lpf3.params),
    // one "name value" pair a line, SI units, # starts a comment
    real rs, rl, cload;                     // terminations, next stage
    real c1 [0:7], c2 [0:7], c3 [0:7];      // node capacitance per trim code, load excluded
    real vdc [1:3];                         // n1, n2, out at inp = vcm = 1.0 V
    real rterm [1:4];                       // Ra1, Ra2, Rb3, Rb4
    real beta [1:4];                        // Y-to-X voltage gain, unloaded
    real tau [1:4];                         // follower delay, s
    real rx [1:4];                          // X output resistance
    real lead [1:4];                        // Z lead time constant, s
    real zlag [1:4];                        // Z lag time constant, s
    real alpha [1:4];                       // X-to-Z current gain, signed (-1 for ccii_neg)
    real gz [1:4];                          // Z output conductance
    real vos [1:4];                         // follower offset
    real iz0 [1:4];                         // Z offset current

    real step_ps;                           // integration step, +ccl_lpf3_step_ps=

    localparam real UNSET = -1.0e300;

    function automatic int first_index(string stem);
        if (stem == "rs" || stem == "rl" || stem == "cload")
            return -1;
        if (stem == "c1" || stem == "c2" || stem == "c3")
            return 0;
        return 1;
    endfunction

    function automatic int last_index(string stem);
        if (stem == "rs" || stem == "rl" || stem == "cload")
            return -1;
        if (stem == "c1" || stem == "c2" || stem == "c3")
            return 7;
        if (stem == "vdc")
            return 3;
        return 4;
    endfunction

    task automatic read_parameters(string path);
        int file, index;
        bit missing;
        string line, name, stem, suffix;
        real value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "ccl_lpf3: cannot open parameter file %s", path);
        rs = UNSET;
        rl = UNSET;
        cload = UNSET;
        for (int i = 1; i <= 3; i++)
            vdc[i] = UNSET;
        for (int i = 0; i <= 7; i++) begin
            c1[i] = UNSET;
            c2[i] = UNSET;
            c3[i] = UNSET;
        end
        for (int k = 1; k <= 4; k++) begin
            rterm[k] = UNSET;  beta[k] = UNSET;  tau[k] = UNSET;
            rx[k] = UNSET;     lead[k] = UNSET;  zlag[k] = UNSET;  alpha[k] = UNSET;
            gz[k] = UNSET;     vos[k] = UNSET;   iz0[k] = UNSET;
        end

        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n")
                continue;
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "ccl_lpf3: %s: unreadable line '%s'", path, line);

            // Arrays are named stem_index (c1_4, beta_2)
            stem = name;
            index = -1;
            for (int i = name.len() - 1; i > 0; i--)
                if (name[i] == "_") begin
                    stem = name.substr(0, i - 1);
                    suffix = name.substr(i + 1, name.len() - 1);
                    index = suffix.atoi();
                    break;
                end
            if (index < first_index(stem) || index > last_index(stem))
                $fatal(1, "ccl_lpf3: %s: index out of range in %s", path, name);

            if (stem == "rs") rs = value;
            else if (stem == "rl") rl = value;
            else if (stem == "cload") cload = value;
            else if (stem == "vdc") vdc[index] = value;
            else if (stem == "c1") c1[index] = value;
            else if (stem == "c2") c2[index] = value;
            else if (stem == "c3") c3[index] = value;
            else if (stem == "rterm") rterm[index] = value;
            else if (stem == "beta") beta[index] = value;
            else if (stem == "tau") tau[index] = value;
            else if (stem == "rx") rx[index] = value;
            else if (stem == "lead") lead[index] = value;
            else if (stem == "zlag") zlag[index] = value;
            else if (stem == "alpha") alpha[index] = value;
            else if (stem == "gz") gz[index] = value;
            else if (stem == "vos") vos[index] = value;
            else if (stem == "iz0") iz0[index] = value;
            else $fatal(1, "ccl_lpf3: %s: unknown parameter %s", path, name);
        end
        $fclose(file);
        missing = rs == UNSET || rl == UNSET || cload == UNSET;
        for (int i = 1; i <= 3; i++)
            missing |= vdc[i] == UNSET;
        for (int i = 0; i <= 7; i++)
            missing |= c1[i] == UNSET || c2[i] == UNSET || c3[i] == UNSET;
        for (int k = 1; k <= 4; k++)
            missing |= rterm[k] == UNSET || beta[k] == UNSET || tau[k] == UNSET || rx[k] == UNSET
                       || lead[k] == UNSET || zlag[k] == UNSET || alpha[k] == UNSET || gz[k] == UNSET || vos[k] == UNSET
                       || iz0[k] == UNSET;
        if (missing)
            $fatal(1, "ccl_lpf3: %s does not set every parameter", path);
        for (int k = 1; k <= 4; k++)
            if (tau[k] <= 0.0 || zlag[k] <= 0.0 || rterm[k] <= 0.0)
                $fatal(1, "ccl_lpf3: conveyor u%0d needs positive time constants and X resistor", k);
    endtask

    // STATE
    real v1, v2, v3;                        // n1, n2, out
    real lagged [1:4];                      // follower all-pass state
    real copied [1:4];                      // Z lead-lag state
    real y [1:4], x [1:4], iz [1:4];

    // CONVEYORS
    // u1 Y=n1 Z=n2, u2 Y=out Z=n2, u3 Y=n2 Z=out, u4 Y=n2 Z=n1.
    // The follower's lag is the first-order all-pass (1 - s tau/2) / (1 + s tau/2), because the measured
    // follower keeps its magnitude while its phase falls as a delay. Z copies the Ra current through the
    // lead-lag (1 + s lead) / (1 + s zlag), which holds the X capacitance's current and the mirror's own
    // rise with frequency.
    real slope [1:4];                       // d lagged / dt
    real rise [1:4];                        // d copied / dt

    task automatic conveyors();
        real z [1:4];
        real share, ix;
        y[1] = v1;  y[2] = v3;  y[3] = v2;  y[4] = v2;
        z[1] = v2;  z[2] = v2;  z[3] = v3;  z[4] = v1;
        for (int k = 1; k <= 4; k++) begin
            share = rterm[k] / (rterm[k] + rx[k]);
            slope[k] = 2.0 * (y[k] - lagged[k]) / tau[k];
            x[k] = vcm + share * (vos[k] - vcm + beta[k] * (2.0 * lagged[k] - y[k]));
            ix = (x[k] - vcm) / rterm[k];
            rise[k] = (ix - copied[k]) / zlag[k];
            iz[k] = alpha[k] * (copied[k] + lead[k] * rise[k]) + iz0[k] - gz[k] * (z[k] - vcm);
        end
    endtask

    // TEST MULTIPLEXER
    // Two selected conveyors (an overlap while stepping) are shorted together, so the pins show their mean
    task automatic test_pins();
        int selected;
        real sum_x, sum_y;
        selected = 0;
        sum_x = 0.0;
        sum_y = 0.0;
        for (int k = 1; k <= 4; k++)
            if (sel[k - 1] === 1'b1) begin
                selected++;
                sum_x += x[k];
                sum_y += y[k];
            end
        test_x = selected ? sum_x / selected : 0.0;
        test_y = selected ? sum_y / selected : 0.0;
    endtask

    // LADDER
    // State equations, integrated by forward Euler at a fixed step (the model bench measures the step
    // error at a quarter step):
    //   C1 dv1/dt = (inp - v1) / R_S + iz4
    //   C2 dv2/dt = iz1 + iz2
    //   C3 dv3/dt = iz3 + (vcm - v3) / R_L,  C3 with the next stage
    //   tau/2 d lagged_k/dt = y_k - lagged_k
    //   zlag d copied_k/dt = ix_k - copied_k
    real dt, cap1, cap2, cap3;
    int code;
    bit started = 0;

    initial begin
        string path;
        if (!$value$plusargs("ccl_lpf3_params=%s", path))
            path = "ccl_lpf3.params";
        if (!$value$plusargs("ccl_lpf3_step_ps=%f", step_ps))
            step_ps = 2.0;
        read_parameters(path);
        dt = step_ps * 1e-12;
        v1 = vdc[1];
        v2 = vdc[2];
        v3 = vdc[3];
        lagged[1] = v1;  lagged[2] = v3;  lagged[3] = v2;  lagged[4] = v2;
        for (int k = 1; k <= 4; k++)
            copied[k] = 0.0;
        out = v3;
        test_x = 0.0;
        test_y = 0.0;

        // The Z state starts on its DC value once the bench has set vcm
        forever begin
            #(step_ps);
            if ($isunknown(trim))
                $fatal(1, "ccl_lpf3: trim is %b, a floating trim pin has no capacitance", trim);
            if (!started) begin
                conveyors();
                for (int k = 1; k <= 4; k++)
                    copied[k] = (x[k] - vcm) / rterm[k];
                started = 1;
            end
            code = trim;
            cap1 = c1[code];
            cap2 = c2[code];
            cap3 = c3[code] + cload;
            conveyors();
            v1 += dt * ((inp - v1) / rs + iz[4]) / cap1;
            v2 += dt * (iz[1] + iz[2]) / cap2;
            v3 += dt * (iz[3] + (vcm - v3) / rl) / cap3;
            for (int k = 1; k <= 4; k++) begin
                lagged[k] += dt * slope[k];
                copied[k] += dt * rise[k];
            end
            out = v3;
            test_pins();
        end
    end

endmodule
