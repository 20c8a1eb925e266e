//------------------------------------------------------------------------------
// notch_model.sv  Real-number model of the notch biquad and replica
//------------------------------------------------------------------------------
`timescale 1ns/1fs

module notch_model (
    input  logic [5:0] core_code,
    input  logic [5:0] rep_code,
    input  logic       rep_rst,
    input  logic       chop,
    input  logic       inen,
    input  logic       strobe,
    output logic       cmp
);

    //--------------------------------------------------------------------------
    // Units of each gm position
    //--------------------------------------------------------------------------
    localparam real UNITS_12 = 1.0;
    localparam real UNITS_21 = 1.0;
    localparam real UNITS_13 = 1.0;
    localparam real UNITS_31 = 5.0;
    localparam real UNITS_33 = 3.0;
    localparam real UNITS_IN = 3.0;
    localparam int  SCALARS = 15;
    localparam int  ARRAY_VALUES = 28;
    localparam int  PARAMETER_COUNT = SCALARS + 3 * ARRAY_VALUES;
    localparam int  C1 = 0, C2 = 1, CREP = 2;

    //--------------------------------------------------------------------------
    // Parameters (SI units)
    //--------------------------------------------------------------------------
    // The defaults are round tt figures with an array free of wiring, so the
    // model runs without a file. A Gm is the output current a side per volt
    // of differential input. g12 and g21 are read in place on the drawn core,
    // whose own wiring moves them off the schematic unit at the corners.
    real gm_unit      = 63.0e-6;
    real gm12_core    = 63.0e-6;
    real gm21_core    = 63.0e-6;
    real go_unit      = 0.171e-6;
    real tau_unit     = 37e-12;
    real c_unit       = 27.68e-15;
    real c3_node      = 498.5e-15;
    real gm_replica   = 62.9e-6;
    real g_replica    = 0.171e-6;
    real vin_replica  = 46.24e-3;
    real vth_replica  = 291.76e-3;
    real vos_replica  = 0.0;
    real cmp_delay_ns = 2.0;
    real c_chop       = 40e-15;
    real q_chop       = -3.0e-15;

    // Each array (C1, C2, CREP) a side: fixed part, and for each bit the
    // capacitance from the node to its bottom plates (units and wiring), from
    // the bottom plates to ground (switch junction and wiring), and between the
    // bottom plates of two bits.
    real fixed  [3];
    real top    [3][6];
    real ground [3][6];
    real couple [3][6][6];

    initial begin
        fixed[C1]   = 1460e-15;
        fixed[C2]   = 1312e-15;
        fixed[CREP] = 1393e-15;
        for (int a = 0; a < 3; a++)
            for (int j = 0; j < 6; j++) begin
                top[a][j] = (2.0 ** j) * c_unit;
                ground[a][j] = (2.0 ** j) * 0.46e-15;
                for (int k = 0; k < 6; k++)
                    couple[a][j][k] = 0.0;
            end
    end

    //--------------------------------------------------------------------------
    // Stimulus and test hooks
    //--------------------------------------------------------------------------
    real vin            = 0.0;
    real vout           = 0.0;
    real gm_scale       = 1.0;
    real cmp_offset     = 0.0;
    real filter_step_ns = 0.05;

    //--------------------------------------------------------------------------
    // Parameter file
    //--------------------------------------------------------------------------
    bit [PARAMETER_COUNT-1:0] given;

    // Array values are named c1_top3, crep_ground0, c2_couple14 (bits 1 and 4)
    // and c1_fixed.
    task automatic set_array(input int array, input int offset, input string rest, input real value);
        int j, k;
        if (rest == "fixed") begin
            fixed[array] = value;
            given[offset] = 1'b1;
        end else if ($sscanf(rest, "top%d", j) == 1 && rest.len() == 4 && j >= 0 && j < 6) begin
            top[array][j] = value;
            given[offset + 1 + j] = 1'b1;
        end else if ($sscanf(rest, "ground%d", j) == 1 && rest.len() == 7 && j >= 0 && j < 6) begin
            ground[array][j] = value;
            given[offset + 7 + j] = 1'b1;
        end else if (rest.len() == 8 && rest.substr(0, 5) == "couple"
                     && rest[6] >= "0" && rest[7] > rest[6] && rest[7] <= "5") begin
            j = rest[6] - "0";
            k = rest[7] - "0";
            couple[array][j][k] = value;
            couple[array][k][j] = value;
            // pairs in order 01 02 .. 05 12 .. 45
            given[offset + 13 + j * (11 - j) / 2 + k - j - 1] = 1'b1;
        end else
            $fatal(1, "notch_model: unknown parameter %s", rest);
    endtask

    // Icarus compares strings with == but not as case items.
    task automatic set(input string name, input real value);
        if      (name == "gm_unit"     ) begin gm_unit      = value; given[ 0] = 1'b1; end
        else if (name == "go_unit"     ) begin go_unit      = value; given[ 1] = 1'b1; end
        else if (name == "tau_unit"    ) begin tau_unit     = value; given[ 2] = 1'b1; end
        else if (name == "c_unit"      ) begin c_unit       = value; given[ 3] = 1'b1; end
        else if (name == "c3_node"     ) begin c3_node      = value; given[ 4] = 1'b1; end
        else if (name == "gm_replica"  ) begin gm_replica   = value; given[ 5] = 1'b1; end
        else if (name == "g_replica"   ) begin g_replica    = value; given[ 6] = 1'b1; end
        else if (name == "vin_replica" ) begin vin_replica  = value; given[ 7] = 1'b1; end
        else if (name == "vth_replica" ) begin vth_replica  = value; given[ 8] = 1'b1; end
        else if (name == "vos_replica" ) begin vos_replica  = value; given[ 9] = 1'b1; end
        else if (name == "cmp_delay_ns") begin cmp_delay_ns = value; given[10] = 1'b1; end
        else if (name == "gm12_core"   ) begin gm12_core    = value; given[11] = 1'b1; end
        else if (name == "gm21_core"   ) begin gm21_core    = value; given[12] = 1'b1; end
        else if (name == "c_chop"      ) begin c_chop       = value; given[13] = 1'b1; end
        else if (name == "q_chop"      ) begin q_chop       = value; given[14] = 1'b1; end
        else if (name.len() > 5 && name.substr(0, 4) == "crep_")
            set_array(CREP, SCALARS + 2 * ARRAY_VALUES, name.substr(5, name.len() - 1), value);
        else if (name.len() > 3 && name.substr(0, 2) == "c1_")
            set_array(C1, SCALARS, name.substr(3, name.len() - 1), value);
        else if (name.len() > 3 && name.substr(0, 2) == "c2_")
            set_array(C2, SCALARS + ARRAY_VALUES, name.substr(3, name.len() - 1), value);
        else
            $fatal(1, "notch_model: unknown parameter %s", name);
        update_nodes();
    endtask

    // Every parameter must be given, so a short or garbled file stops the run
    // instead of leaving a default in place.
    task automatic load(input string path);
        int    fd;
        int    line_number;
        string line;
        string name;
        string equals;
        real   value;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "notch_model: can't open %s", path);
        given = '0;
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%s %s %g", name, equals, value) != 3 || equals != "=")
                $fatal(1, "notch_model: %s:%0d: expected name = value", path, line_number);
            set(name, value);
        end
        $fclose(fd);
        if (given != '1)
            $fatal(1, "notch_model: %s gives %0d of the %0d parameters", path, $countones(given), PARAMETER_COUNT);
        if (gm_unit <= 0.0 || gm12_core <= 0.0 || gm21_core <= 0.0 || c_unit <= 0.0 || c3_node <= 0.0 || gm_replica <= 0.0
                || vin_replica <= 0.0 || vth_replica <= 0.0 || g_replica < 0.0 || go_unit < 0.0
                || c_chop < 0.0 || 2.0 * c_chop >= array_cap(6'd0, CREP))
            $fatal(1, "notch_model: %s has a parameter out of its range", path);
        reset_filter();
    endtask

    //--------------------------------------------------------------------------
    // Array map
    //--------------------------------------------------------------------------
    // The plates of the bits that are on join the node. The bottom plates of
    // the bits that are off float, and pass the charge that nodal analysis of
    // their capacitances gives, with the node at 1 V and every other net at
    // ground.
    function automatic real array_cap(input logic [5:0] code, input int array);
        real matrix [6][6];
        real drive [6];
        real factor;
        int  off [6];
        int  count;

        array_cap = fixed[array];
        count = 0;
        for (int j = 0; j < 6; j++)
            if (code[j] === 1'b1)
                array_cap += top[array][j];
            else begin
                off[count] = j;
                count++;
            end

        // one equation for each floating bottom plate
        for (int r = 0; r < count; r++) begin
            drive[r] = top[array][off[r]];
            for (int c = 0; c < count; c++)
                matrix[r][c] = (r == c) ? 0.0 : -couple[array][off[r]][off[c]];
            matrix[r][r] = top[array][off[r]] + ground[array][off[r]];
            for (int k = 0; k < 6; k++)
                if (k != off[r])
                    matrix[r][r] += couple[array][off[r]][k];
        end

        // Gaussian elimination; the matrix is diagonally dominant
        for (int p = 0; p < count; p++)
            for (int r = p + 1; r < count; r++) begin
                factor = matrix[r][p] / matrix[p][p];
                for (int c = p; c < count; c++)
                    matrix[r][c] -= factor * matrix[p][c];
                drive[r] -= factor * drive[p];
            end
        for (int p = count - 1; p >= 0; p--) begin
            for (int c = p + 1; c < count; c++)
                drive[p] -= matrix[p][c] * drive[c];
            drive[p] /= matrix[p][p];
        end

        // charge through each floating plate: its top capacitance times the
        // voltage across it
        for (int r = 0; r < count; r++)
            array_cap += top[array][off[r]] * (1.0 - drive[r]);
    endfunction

    // Node capacitances at the present core code, kept up to date here so
    // that the filter's steps need not solve the map.
    real c1_value = 0.0, c2_value = 0.0;

    task automatic update_nodes();
        c1_value = array_cap(core_code, C1);
        c2_value = array_cap(core_code, C2);
    endtask

    always @(core_code)
        update_nodes();

    initial #0 update_nodes();

    function automatic real c1_node();
        c1_node = c1_value;
    endfunction

    function automatic real c2_node();
        c2_node = c2_value;
    endfunction

    function automatic real crep_node();
        crep_node = array_cap(rep_code, CREP);
    endfunction

    //--------------------------------------------------------------------------
    // Biquad node equations
    //--------------------------------------------------------------------------
    // Differential voltages, so a node of capacitance C a side with a gm
    // current i a side reads C dv/dt = 2 i - g v. Each gm is
    // Gm (v - tau dv/dt), its excess phase at low frequency.
    real v1 = 0.0, v2 = 0.0, v3 = 0.0;
    real slope1 = 0.0, slope2 = 0.0, slope3 = 0.0;
    real vin_last = 0.0;

    task automatic node_slopes(
        input  real node1, node2, node3, drive, rate1, rate2, rate3, rate_in,
        input  real c1, c2, c3,
        output real d1, d2, d3
    );
        real gm, i12, i21, i13, i31, i33, i_in, g1, g2, g3;

        gm   = gm_unit * gm_scale;
        i12  = UNITS_12 * gm12_core * gm_scale * (node2 - tau_unit * rate2);
        i21  = UNITS_21 * gm21_core * gm_scale * (node1 - tau_unit * rate1);
        i13  = UNITS_13 * gm * (node3 - tau_unit * rate3);
        i31  = UNITS_31 * gm * (node1 - tau_unit * rate1);
        i33  = UNITS_33 * gm * (node3 - tau_unit * rate3);
        i_in = UNITS_IN * gm * (drive - tau_unit * rate_in);

        // output conductance of the gms that drive each node
        g1 = (UNITS_12 + UNITS_13) * go_unit;
        g2 = UNITS_21 * go_unit;
        g3 = (UNITS_31 + UNITS_33 + UNITS_IN) * go_unit;

        // node 1: g12 inverted, g13; node 2: g21; node 3: gin, g31 and g33 inverted
        d1 = (2.0 * (i13 - i12) - g1 * node1) / c1;
        d2 = (2.0 * i21 - g2 * node2) / c2;
        d3 = (2.0 * (i_in - i31 - i33) - g3 * node3) / c3;
    endtask

    // One Heun step of dt seconds with the present vin. The tau terms take
    // the slopes of the stage before. They carry about 2 tau Gm / C (0.2 %) of
    // a node's slope, so that lag is far below the step's own error.
    task automatic advance(input real dt);
        real c1, c2, c3, rate_in;
        real k1a, k2a, k3a, k1b, k2b, k3b;

        c1 = c1_node();
        c2 = c2_node();
        c3 = c3_node;
        rate_in = (vin - vin_last) / dt;
        vin_last = vin;

        node_slopes(v1, v2, v3, vin, slope1, slope2, slope3, rate_in, c1, c2, c3, k1a, k2a, k3a);
        node_slopes(v1 + dt * k1a, v2 + dt * k2a, v3 + dt * k3a, vin, k1a, k2a, k3a, rate_in,
                    c1, c2, c3, k1b, k2b, k3b);
        slope1 = 0.5 * (k1a + k1b);
        slope2 = 0.5 * (k2a + k2b);
        slope3 = 0.5 * (k3a + k3b);
        v1 += dt * slope1;
        v2 += dt * slope2;
        v3 += dt * slope3;
        vout = v3;
    endtask

    task automatic reset_filter();
        v1 = 0.0;
        v2 = 0.0;
        v3 = 0.0;
        slope1 = 0.0;
        slope2 = 0.0;
        slope3 = 0.0;
        vin_last = vin;
        vout = 0.0;
    endtask

    // Free-running filter, idle while the input and every node are at zero.
    // A bench that calls advance itself sets filter_step_ns to 0.
    always begin
        wait (filter_step_ns > 0.0 && (vin != 0.0 || v1 != 0.0 || v2 != 0.0 || v3 != 0.0));
        #(filter_step_ns);
        advance(filter_step_ns * 1e-9);
        if (vin == 0.0 && $abs(v1) + $abs(v2) + $abs(v3) < 1e-15)
            reset_filter();
    end

    // Notch of the node equations at a code: the zeros of
    // (s C1 + g1)(s C2 + g2) + 4 G12 G21 (1 - s tau)^2
    function automatic real notch_at_code(input logic [5:0] code);
        real gm12, gm21, g1, g2, a, c;
        gm12 = UNITS_12 * gm12_core * gm_scale;
        gm21 = UNITS_21 * gm21_core * gm_scale;
        g1 = (UNITS_12 + UNITS_13) * go_unit;
        g2 = UNITS_21 * go_unit;
        a = array_cap(code, C1) * array_cap(code, C2) + 4.0 * gm12 * gm21 * tau_unit * tau_unit;
        c = g1 * g2 + 4.0 * gm12 * gm21;
        notch_at_code = $sqrt(c / a) / (2.0 * 3.14159265358979);
    endfunction

    function automatic real notch_hz();
        notch_hz = notch_at_code(core_code);
    endfunction

    // Continuous core code whose notch falls on f. C1 C2 goes nearly straight
    // with the code, so 1/f^2 is interpolated between the codes either side,
    // and extended from the end pair beyond the array.
    function automatic real code_for_hz(input real f);
        real here, next, target;
        int  k;
        target = 1.0 / (f * f);
        k = 0;
        while (k < 62 && 1.0 / (notch_at_code(k + 1) ** 2) < target)
            k++;
        here = 1.0 / (notch_at_code(k) ** 2);
        next = 1.0 / (notch_at_code(k + 1) ** 2);
        code_for_hz = k + (target - here) / (next - here);
    endfunction

    //--------------------------------------------------------------------------
    // Replica integrator
    //--------------------------------------------------------------------------
    // The replica node follows C dv/dt = 2 Gm (Vin +- Vos) - g v while reset is
    // low and the window is open, precharges to -Vth in reset, and holds
    // otherwise. Chopping swaps the gm's input and output together, so the
    // signal keeps its sign in both halves and the gm's offset Vos changes
    // sign. Each stretch between control edges is solved in closed form.
    // A chop edge inside the window also moves the gm side of the output
    // switches (c_chop a side) to the other node, which scales v by
    // 1 - 2 c_chop / C, and delivers q_chop a side, the charge that the swap
    // itself costs with the outputs held.
    real      v_replica = 0.0;
    realtime  replica_time = 0.0;
    logic     reset_held = 1'b1;
    logic     window_held = 1'b0;
    logic     chop_held = 1'b0;
    logic     [5:0] code_held = 6'd0;

    task automatic replica_advance();
        real span, c, drive, v_final, leak;

        span = ($realtime - replica_time) * 1e-9;
        replica_time = $realtime;
        if (reset_held) begin
            v_replica = -vth_replica;
        end else if (window_held && span > 0.0) begin
            c = array_cap(code_held, CREP);
            drive = 2.0 * gm_replica * gm_scale * (vin_replica + (chop_held ? -vos_replica : vos_replica));
            if (g_replica > 0.0) begin
                v_final = drive / g_replica;
                leak = $exp(-g_replica * span / c);
                v_replica = v_final + (v_replica - v_final) * leak;
            end else begin
                v_replica += drive * span / c;
            end
        end
    endtask

    task automatic replica_chop();
        real c;
        c = array_cap(code_held, CREP);
        v_replica = v_replica * (1.0 - 2.0 * c_chop / c) + 2.0 * q_chop * gm_scale / c;
    endtask

    always @(rep_rst or inen or chop or rep_code) begin
        replica_advance();
        if (window_held && !reset_held && inen === 1'b1 && rep_rst !== 1'b1
                && (chop === 1'b1) != chop_held)
            replica_chop();
        reset_held  = (rep_rst === 1'b1);
        window_held = (inen === 1'b1);
        chop_held   = (chop === 1'b1);
        code_held   = rep_code;
        if (reset_held)
            v_replica = -vth_replica;
    end

    //--------------------------------------------------------------------------
    // Comparator
    //--------------------------------------------------------------------------
    // Evaluates cmp_delay_ns after the strobe edge, when the window has shut,
    // and holds its decision in the output latch until the next strobe.
    initial cmp = 1'b0;

    always @(posedge strobe) begin
        #(cmp_delay_ns);
        replica_advance();
        cmp = (v_replica > cmp_offset);
    end

endmodule
