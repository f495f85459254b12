// ============================================================================
//  dolstep_model.sv    real-number model of the Dolstep core
// ============================================================================

`timescale 1ns / 1ps
`default_nettype none

module dolstep_model (
    input  logic clk,
    input  logic en_bias,
    input  logic rst_int,
    input  real  vin,
    output logic bit_out
);

    localparam int  FIRST      = 0;
    localparam int  SECOND     = 1;
    localparam int  MAX_LEVELS = 4;
    localparam int  POINTS     = 3;
    localparam int  MAX_PARAMS = 128;
    localparam real BIT_DELAY  = 2.0;     // ns from the fall of CLK to BIT

    // ------------------------------------------------------------------------
    //  Parameter file
    // ------------------------------------------------------------------------

    string names  [0:MAX_PARAMS-1];
    real   values [0:MAX_PARAMS-1];
    bit    taken  [0:MAX_PARAMS-1];
    int    loaded = 0;

    task automatic load_params(input string path);
        int    fd, fields, number;
        string line, name;
        real   value;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "dolstep_model: cannot open parameter file %s", path);
        number = 0;
        while ($fgets(line, fd)) begin
            number++;
            fields = $sscanf(line, "%s %f", name, value);
            if (fields <= 0 || name.substr(0, 0) == "#") continue;
            if (fields != 2)
                $fatal(1, "dolstep_model: %s:%0d unparsed line: %s", path, number, line);
            if (loaded == MAX_PARAMS) $fatal(1, "dolstep_model: %s holds too many lines", path);
            for (int index = 0; index < loaded; index++)
                if (names[index] == name) $fatal(1, "dolstep_model: %s given twice in %s", name, path);
            names[loaded]  = name;
            values[loaded] = value;
            taken[loaded]  = 0;
            loaded++;
        end
        $fclose(fd);
    endtask

    function automatic real param(input string name);
        for (int index = 0; index < loaded; index++)
            if (names[index] == name) begin
                taken[index] = 1;
                return values[index];
            end
        $fatal(1, "dolstep_model: parameter %s missing", name);
        return 0.0;
    endfunction

    // ------------------------------------------------------------------------
    //  Loop and CB-OTA parameters (fF, fC, V, mV, ns)
    // ------------------------------------------------------------------------

    real vref, cs1, ci1, cs2, cd2, ci2;

    // per OTA: capacitance joined to Vg while integrating, Vg wiring and
    // comparator input, integration capacitor, load while integrating and idle
    real cs [0:1], cp [0:1], ci [0:1], cl [0:1], cl_idle [0:1];

    int  levels [0:1];
    real window [0:1], first_decision [0:1], comparison [0:1];
    real trip_mv [0:1], noise_mv [0:1], done_charge [0:1], leak [0:1];
    real vo_point [0:1][0:POINTS-1];
    real charge_p [0:1][0:MAX_LEVELS-1][0:POINTS-1];
    real charge_n [0:1][0:MAX_LEVELS-1][0:POINTS-1];

    task automatic read_ota(input int ota);
        string prefix;
        prefix = $sformatf("ota%0d", ota + 1);
        levels[ota]         = $rtoi(param({prefix, "_levels"}));
        window[ota]         = param({prefix, "_window_ns"});
        first_decision[ota] = param({prefix, "_first_decision_ns"});
        comparison[ota]     = param({prefix, "_comparison_ns"});
        trip_mv[ota]        = param({prefix, "_trip_mv"});
        noise_mv[ota]       = param({prefix, "_noise_mv_est_noise"});
        done_charge[ota]    = param({prefix, "_done_charge_fc"});
        leak[ota]           = param({prefix, "_leak_fc_per_ns"});
        if (levels[ota] != (ota == FIRST ? 4 : 2))
            $fatal(1, "dolstep_model: %s_levels is %0d", prefix, levels[ota]);
        if (comparison[ota] <= 0.0 || first_decision[ota] <= 0.0)
            $fatal(1, "dolstep_model: %s comparison times must be positive", prefix);
        for (int point = 0; point < POINTS; point++) begin
            vo_point[ota][point] = param($sformatf("%s_vo%0d_v", prefix, point));
            for (int level = 0; level < levels[ota]; level++) begin
                charge_p[ota][level][point] = param($sformatf("%s_charge_p_amp%0d_vo%0d_fc", prefix, level, point));
                charge_n[ota][level][point] = param($sformatf("%s_charge_n_amp%0d_vo%0d_fc", prefix, level, point));
            end
        end
    endtask

    // ------------------------------------------------------------------------
    //  Capacitor network
    // ------------------------------------------------------------------------

    // Differential voltages, and the charges on the Vg node (Cp and Ci, with
    // the sampling capacitors while they are joined) and on the Vo node.
    real vg [0:1], vo [0:1], qg [0:1], qo [0:1];

    task automatic settle(input int ota, input real cg, input real load);
        real det;
        det     = (cg + ci[ota]) * (load + ci[ota]) - ci[ota] * ci[ota];
        vg[ota] = (qg[ota] * (load + ci[ota]) + ci[ota] * qo[ota]) / det;
        vo[ota] = (ci[ota] * qg[ota] + (cg + ci[ota]) * qo[ota]) / det;
    endtask

    function automatic real vg_step_mv(input int ota, input real charge);
        real cg;
        cg = cs[ota] + cp[ota];
        return 1.0e3 * charge * ci[ota] / (cg * cl[ota] + cg * ci[ota] + ci[ota] * cl[ota]);
    endfunction

    // ------------------------------------------------------------------------
    //  Pulse driver and comparator
    // ------------------------------------------------------------------------

    // The charge of a pulse is linear in Vo between the fitted output levels
    // and held beyond the outer ones. Each segment is kept as its slope.
    real slope_p [0:1][0:MAX_LEVELS-1][0:POINTS-2];
    real slope_n [0:1][0:MAX_LEVELS-1][0:POINTS-2];

    task automatic make_slopes(input int ota);
        real span;
        for (int point = 0; point + 1 < POINTS; point++) begin
            span = vo_point[ota][point + 1] - vo_point[ota][point];
            if (span <= 0.0) $fatal(1, "dolstep_model: ota%0d output levels must increase", ota + 1);
            for (int level = 0; level < levels[ota]; level++) begin
                slope_p[ota][level][point] = (charge_p[ota][level][point + 1] - charge_p[ota][level][point]) / span;
                slope_n[ota][level][point] = (charge_n[ota][level][point + 1] - charge_n[ota][level][point]) / span;
            end
        end
    endtask

    function real level_charge(input int ota, input bit positive, input int level, input real output_level);
        real held;
        int  segment;
        held = output_level;
        if (held < vo_point[ota][0]) held = vo_point[ota][0];
        if (held > vo_point[ota][POINTS-1]) held = vo_point[ota][POINTS-1];
        segment = 0;
        while (segment + 2 < POINTS && held > vo_point[ota][segment + 1]) segment++;
        if (positive) return charge_p[ota][level][segment] + slope_p[ota][level][segment] * (held - vo_point[ota][segment]);
        else          return charge_n[ota][level][segment] + slope_n[ota][level][segment] * (held - vo_point[ota][segment]);
    endfunction

    int seed = 1;

    function real comparator_noise_mv(input int ota);
        if (noise_mv[ota] == 0.0) return 0.0;
        return noise_mv[ota] * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // ------------------------------------------------------------------------
    //  Integration
    // ------------------------------------------------------------------------

    real started [0:1], stopped [0:1], residual [0:1];
    int  comparisons [0:1];
    bit  done [0:1];

    // Static for speed. It holds no delay, so the two phases never run it at
    // the same time.
    task integrate(input int ota, input real packet);
        logic [MAX_LEVELS-1:0] amp_p, amp_n, amplitude, mask;
        bit  positive;
        int  level;
        real isolated, decision_time, charge, cg, det, vg_per_fc, vo_per_fc;

        // leakage of the isolated Vg node since the last Vg-side switch opened
        isolated = ($realtime - started[ota]) - stopped[ota];
        qg[ota]  = cp[ota] * vg[ota] + ci[ota] * (vg[ota] - vo[ota]) + leak[ota] * isolated;
        qo[ota]  = cl_idle[ota] * vo[ota] + ci[ota] * (vo[ota] - vg[ota]);

        // charge packet onto Vg; Cs2 joins Vo1 empty
        qg[ota] += packet;
        cg       = cs[ota] + cp[ota];
        settle(ota, cg, cl[ota]);

        // move of Vg and Vo for one fC of pulse charge on Vo
        det       = (cg + ci[ota]) * (cl[ota] + ci[ota]) - ci[ota] * ci[ota];
        vg_per_fc = ci[ota] / det;
        vo_per_fc = (cg + ci[ota]) / det;

        // staircase, as ota_control4 and ota_control2 step it
        mask             = (1 << levels[ota]) - 1;
        amp_p            = 1;
        amp_n            = 1;
        comparisons[ota] = 0;
        done[ota]        = 0;
        stopped[ota]     = window[ota];
        decision_time    = first_decision[ota];
        while (decision_time <= window[ota]) begin
            positive  = 1.0e3 * vg[ota] + comparator_noise_mv(ota) > trip_mv[ota];
            amplitude = positive ? amp_p : amp_n;
            comparisons[ota]++;

            // an empty amplitude is the crossing at the finest step
            if (amplitude == 0) begin
                done[ota]    = 1;
                stopped[ota] = decision_time;
                break;
            end

            // the amplitude registers are one-hot
            level = 0;
            while (!amplitude[level]) level++;
            charge   = level_charge(ota, positive, level, vo[ota]);
            vg[ota] += charge * vg_per_fc;
            vo[ota] += charge * vo_per_fc;

            // the opposite sign is loaded one step finer
            if (positive) amp_n = (amp_p << 1) & mask;
            else          amp_p = (amp_n << 1) & mask;
            decision_time = first_decision[ota] + comparisons[ota] * comparison[ota];
        end

        // Vg-side switch opens at DONE, or at the end of the phase
        residual[ota] = vg[ota];
        qg[ota]       = cp[ota] * vg[ota] + ci[ota] * (vg[ota] - vo[ota]);
        qo[ota]       = cl[ota] * vo[ota] + ci[ota] * (vo[ota] - vg[ota]);
        if (done[ota]) qg[ota] += done_charge[ota];
        settle(ota, cp[ota], cl[ota]);
        started[ota] = $realtime;
    endtask

    // ------------------------------------------------------------------------
    //  Loop
    // ------------------------------------------------------------------------

    real v1, v2;
    int  y, y_used, cycle;
    bit  rst_q;
    int  trace;

    // Recorded bits, one for each integration from the reset release, take
    // the place of the quantizer, so that the model follows a transistor run
    // through ties of v2. Decisions that differ from the record are counted.
    localparam int MAX_REPLAY = 65536;
    int replay [0:MAX_REPLAY-1];
    int replay_count = 0;
    int replayed     = 0;
    int disagreements = 0;

    task automatic load_replay(input string path);
        int fd, bit_value, fields;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "dolstep_model: cannot open replay bits %s", path);
        while (!$feof(fd)) begin
            fields = $fscanf(fd, "%d\n", bit_value);
            if (fields != 1) break;
            if (bit_value != 1 && bit_value != -1)
                $fatal(1, "dolstep_model: replay bit %0d is %0d", replay_count, bit_value);
            if (replay_count == MAX_REPLAY) $fatal(1, "dolstep_model: %s holds too many bits", path);
            replay[replay_count] = bit_value;
            replay_count++;
        end
        $fclose(fd);
        if (replay_count == 0) $fatal(1, "dolstep_model: %s holds no bits", path);
    endtask

    task automatic clear();
        for (int ota = 0; ota < 2; ota++) begin
            vg[ota]       = 0.0;
            vo[ota]       = 0.0;
            residual[ota] = 0.0;
            started[ota]  = $realtime;
            stopped[ota]  = 0.0;
        end
        v1            = 0.0;
        v2            = 0.0;
        y             = 1;
        cycle         = 0;
        replayed      = 0;
        disagreements = 0;
    endtask

    // reset synchronizer: set at once, released on the next PH2 rise
    always @(posedge rst_int) begin
        rst_q = 1;
        clear();
    end

    // Phi2: the first integrator takes Cs1 from VIN to the DAC level
    always @(negedge clk) begin
        bit_out <= #BIT_DELAY (y > 0);

        // the reset switches hold Vg, so leakage counts from the release
        if (rst_q && !rst_int) clear();
        rst_q = rst_int;
        if (rst_q) clear();
        else if (en_bias) begin
            if (replay_count > 0) begin
                if (replayed == replay_count) $fatal(1, "dolstep_model: replay bits ran out");
                if (replayed > 0 && replay[replayed] != y) disagreements++;
                y = replay[replayed];
                replayed++;
            end
            y_used = y;
            integrate(FIRST, cs1 * (vref * y - vin));
            v1 = vo[FIRST];
        end
    end

    // Phi1: the second integrator takes Cs2 from v1 and Cd2 to its DAC level
    always @(posedge clk) begin
        if (!rst_q && en_bias) begin
            integrate(SECOND, cd2 * vref * y - cs2 * v1);
            v2 = vo[SECOND];

            // quantizer strobes on DONE2, or at the end of Phi1
            y = v2 >= 0.0 ? 1 : -1;

            if (trace != 0)
                $fwrite(trace, "%0d %.9e %.9e %0d %0d %0d %0d %0d %.9e %.9e\n", cycle, v1, v2, y_used,
                        comparisons[FIRST], done[FIRST], comparisons[SECOND], done[SECOND],
                        residual[FIRST], residual[SECOND]);
            cycle++;
        end
    end

    // ------------------------------------------------------------------------
    //  Start
    // ------------------------------------------------------------------------

    initial begin
        string path;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "dolstep_model: no +model_params=PATH");
        load_params(path);
        if ($value$plusargs("model_seed=%d", seed) && seed == 0)
            $fatal(1, "dolstep_model: +model_seed must not be 0");

        vref = param("vref_v");
        cs1  = param("cs1_ff");
        ci1  = param("ci1_ff");
        cs2  = param("cs2_ff");
        cd2  = param("cd2_ff");
        ci2  = param("ci2_ff");

        cs[FIRST]       = cs1;
        ci[FIRST]       = ci1;
        cp[FIRST]       = param("cp1_ff");
        cl[FIRST]       = param("cl1_ff");
        cl_idle[FIRST]  = cl[FIRST] - cs2;
        cs[SECOND]      = cs2 + cd2;
        ci[SECOND]      = ci2;
        cp[SECOND]      = param("cp2_ff");
        cl[SECOND]      = param("cl2_ff");
        cl_idle[SECOND] = cl[SECOND];
        read_ota(FIRST);
        read_ota(SECOND);
        make_slopes(FIRST);
        make_slopes(SECOND);

        for (int index = 0; index < loaded; index++)
            if (!taken[index]) $fatal(1, "dolstep_model: unknown parameter %s in %s", names[index], path);
        if (cl_idle[FIRST] <= 0.0) $fatal(1, "dolstep_model: cl1_ff must exceed cs2_ff");

        rst_q = 1;
        clear();

        if ($value$plusargs("replay_bits=%s", path)) load_replay(path);

        trace = 0;
        if ($value$plusargs("model_trace=%s", path)) begin
            trace = $fopen(path, "w");
            if (trace == 0) $fatal(1, "dolstep_model: cannot write trace %s", path);
            for (int ota = 0; ota < 2; ota++)
                for (int level = 0; level < levels[ota]; level++)
                    for (int point = 0; point < POINTS; point++)
                        $fwrite(trace, "# step_mv ota%0d amp%0d vo%0d %.9e %.9e\n", ota + 1, level, point,
                                vg_step_mv(ota, charge_p[ota][level][point]),
                                vg_step_mv(ota, charge_n[ota][level][point]));
            $fwrite(trace, "# cycle v1_v v2_v y comparisons1 done1 comparisons2 done2 residual1_v residual2_v\n");
        end
    end

    final begin
        if (replay_count > 0) $display("model_disagreements = %0d", disagreements);
        if (trace != 0) $fclose(trace);
    end

endmodule

`default_nettype wire
