// Real-number model of the Opatrak charge pump, with its parameters from the block simulations of one corner.
`timescale 1ps / 1fs

module opatrak #(
    parameter real SWITCHING_SPREAD_PS = 100.0  // switching charge delivered over this time after turn-off
) (
    input  logic up,
    input  logic dn,
    input  logic sel,         // high selects the second current
    input  real  v_out,       // V
    output real  i_out,       // A, into OUT
    output real  c_out,       // F, the pump's own capacitance on OUT
    output logic up_on,       // UP current flowing to OUT
    output logic dn_on,       // DN current flowing from OUT
    output logic ready        // parameters read
);

    // PARAMETERS
    // Per mode (0: SEL low, 1: SEL high) and side (0: UP, 1: DN): the current against OUT
    // with the UP gate held at its settled level, the delays from the input's 50 % point to
    // the output current's 50 % point, and the switching charge against the input width.
    localparam int MAX_POINTS = 256;
    localparam int MAX_WIDTHS = 16;

    int  point_count;
    real table_v [MAX_POINTS];
    real table_i [2][2][MAX_POINTS];
    real delay_on [2][2];
    real delay_off [2][2];
    int  width_count;
    real table_width [MAX_WIDTHS];
    real table_charge [2][2][MAX_WIDTHS];
    real capacitance;
    int  knee_count [2];
    real knee_v [2][MAX_POINTS];
    real knee_charge [2][2][MAX_POINTS];

    function real current(input int mode, input int side, input real v);
        int index;
        real fraction;
        if (v <= table_v[0]) return table_i[mode][side][0];
        if (v >= table_v[point_count - 1]) return table_i[mode][side][point_count - 1];
        index = 0;
        while (table_v[index + 1] < v) index++;
        fraction = (v - table_v[index]) / (table_v[index + 1] - table_v[index]);
        return table_i[mode][side][index] + fraction * (table_i[mode][side][index + 1] - table_i[mode][side][index]);
    endfunction

    function real switching_charge(input int mode, input int side, input real width_ps);
        int index;
        real fraction;
        if (width_ps <= table_width[0]) return table_charge[mode][side][0];
        if (width_ps >= table_width[width_count - 1]) return table_charge[mode][side][width_count - 1];
        index = 0;
        while (table_width[index + 1] < width_ps) index++;
        fraction = (width_ps - table_width[index]) / (table_width[index + 1] - table_width[index]);
        return table_charge[mode][side][index] + fraction * (table_charge[mode][side][index + 1] - table_charge[mode][side][index]);
    endfunction

    // Charge that the units' joined drain takes from OUT while it follows OUT into the
    // knee, and gives back to IDLE after turn-off, for a pulse that ends with OUT at v
    function real knee(input int mode, input int side, input real v);
        int index, count;
        real fraction;
        count = knee_count[side];
        if (v <= knee_v[side][0]) return knee_charge[mode][side][0];
        if (v >= knee_v[side][count - 1]) return knee_charge[mode][side][count - 1];
        index = 0;
        while (knee_v[side][index + 1] < v) index++;
        fraction = (v - knee_v[side][index]) / (knee_v[side][index + 1] - knee_v[side][index]);
        return knee_charge[mode][side][index] + fraction * (knee_charge[mode][side][index + 1] - knee_charge[mode][side][index]);
    endfunction

    // PARAMETER FILE
    // Named by +params=FILE. Lines, in this order:
    //   points N        then N lines: v i_up_sel0 i_dn_sel0 i_up_sel1 i_dn_sel1 (V, A)
    //   delays 4        then 4 lines: mode side on_ps off_ps
    //   widths M        then M lines: width_ps q_up_sel0 q_dn_sel0 q_up_sel1 q_dn_sel1 (C)
    //   output C        the capacitance on OUT (F)
    //   knee 0 K        then K lines: v q_sel0 q_sel1 (UP; V, C), and knee 1 K for DN
    // Any other content, a short file or a value that is not a number stops the run.
    task fatal_file(input reg [8*256:1] path, input reg [8*64:1] what);
        $fatal(1, "opatrak model: %0s: %0s", path, what);
    endtask

    task read_real(input int file, input reg [8*256:1] path, output real value);
        if ($fscanf(file, "%f", value) != 1) fatal_file(path, "a value is missing or not a number");
        if (value != value || value > 1e30 || value < -1e30) fatal_file(path, "a value is not finite");
    endtask

    task read_params(input reg [8*256:1] path);
        int file, mode, side, count, row;
        real value, on_ps, off_ps;
        reg [8*64:1] extra;
        file = $fopen(path, "r");
        if (file == 0) fatal_file(path, "cannot open the parameter file");

        if ($fscanf(file, " points %d", point_count) != 1 || point_count < 2 || point_count > MAX_POINTS)
            fatal_file(path, "bad point count");
        for (row = 0; row < point_count; row++) begin
            read_real(file, path, table_v[row]);
            if (row > 0 && table_v[row] <= table_v[row - 1]) fatal_file(path, "voltages must rise");
            for (mode = 0; mode < 2; mode++)
                for (side = 0; side < 2; side++) read_real(file, path, table_i[mode][side][row]);
        end

        if ($fscanf(file, " delays %d", count) != 1 || count != 4) fatal_file(path, "expected 'delays 4'");
        for (row = 0; row < 4; row++) begin
            read_real(file, path, value);
            mode = int'(value);
            read_real(file, path, value);
            side = int'(value);
            if (mode < 0 || mode > 1 || side < 0 || side > 1) fatal_file(path, "bad mode or side in delays");
            read_real(file, path, on_ps);
            read_real(file, path, off_ps);
            delay_on[mode][side] = on_ps;
            delay_off[mode][side] = off_ps;
        end

        if ($fscanf(file, " widths %d", width_count) != 1 || width_count < 2 || width_count > MAX_WIDTHS)
            fatal_file(path, "bad width count");
        for (row = 0; row < width_count; row++) begin
            read_real(file, path, table_width[row]);
            if (row > 0 && table_width[row] <= table_width[row - 1]) fatal_file(path, "widths must rise");
            for (mode = 0; mode < 2; mode++)
                for (side = 0; side < 2; side++) read_real(file, path, table_charge[mode][side][row]);
        end

        if ($fscanf(file, " output %f", value) != 1 || value < 0.0 || value > 1e-9) fatal_file(path, "expected 'output' and a capacitance");
        capacitance = value;


        for (side = 0; side < 2; side++) begin
            if ($fscanf(file, " knee %d %d", mode, count) != 2 || mode != side || count < 2 || count > MAX_POINTS)
                fatal_file(path, "expected a knee table");
            knee_count[side] = count;
            for (row = 0; row < count; row++) begin
                read_real(file, path, knee_v[side][row]);
                if (row > 0 && knee_v[side][row] <= knee_v[side][row - 1]) fatal_file(path, "knee voltages must rise");
                read_real(file, path, knee_charge[0][side][row]);
                read_real(file, path, knee_charge[1][side][row]);
            end
        end

        if ($fscanf(file, " %s", extra) == 1) fatal_file(path, "unexpected text after the tables");
        $fclose(file);
        for (mode = 0; mode < 2; mode++)
            for (side = 0; side < 2; side++)
                if (delay_on[mode][side] < 0.0 || delay_off[mode][side] < 0.0) fatal_file(path, "negative delay");
    endtask

    reg [8*256:1] params_path;
    initial begin
        ready = 1'b0;
        c_out = 0.0;
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "opatrak model: no +params=FILE");
        read_params(params_path);
        c_out = capacitance;
        ready = 1'b1;
    end

    // $isunknown misreads some nets in Icarus, so levels are compared one by one
    function logic unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    // STEERING
    // Each side's current starts delay_on after its input rises and stops delay_off after it
    // falls, when the pulse's switching charge and its knee charge at that OUT are added.
    // The mode is sampled at each input edge, since SEL is static.
    int  mode;
    real up_rise_ps, dn_rise_ps;
    real up_switching, dn_switching;  // A
    real up_charge, dn_charge;        // C

    assign mode = (sel === 1'b1) ? 1 : 0;

    initial begin
        up_on = 1'b0;
        dn_on = 1'b0;
        up_switching = 0.0;
        dn_switching = 0.0;
    end

    always @(up) begin
        if (unknown(up) || unknown(sel)) begin
            up_on <= 1'bx;
        end else if (up) begin
            up_rise_ps = $realtime;
            up_on <= #(delay_on[mode][0]) 1'b1;
        end else begin
            up_on <= #(delay_off[mode][0]) 1'b0;
            up_charge = switching_charge(mode, 0, $realtime - up_rise_ps);
            fork
                begin
                    #(delay_off[mode][0]);
                    up_switching = (up_charge + knee(mode, 0, v_out)) / (SWITCHING_SPREAD_PS * 1e-12);
                    #(SWITCHING_SPREAD_PS);
                    up_switching = 0.0;
                end
            join_none
        end
    end

    always @(dn) begin
        if (unknown(dn) || unknown(sel)) begin
            dn_on <= 1'bx;
        end else if (dn) begin
            dn_rise_ps = $realtime;
            dn_on <= #(delay_on[mode][1]) 1'b1;
        end else begin
            dn_on <= #(delay_off[mode][1]) 1'b0;
            dn_charge = switching_charge(mode, 1, $realtime - dn_rise_ps);
            fork
                begin
                    #(delay_off[mode][1]);
                    dn_switching = (dn_charge + knee(mode, 1, v_out)) / (SWITCHING_SPREAD_PS * 1e-12);
                    #(SWITCHING_SPREAD_PS);
                    dn_switching = 0.0;
                end
            join_none
        end
    end

    // OUTPUT CURRENT
    // i_out = I_UP(v_out) while UP flows - I_DN(v_out) while DN flows, plus each pulse's
    // switching charge. An unknown steering state gives NaN.
    always @(up_on, dn_on, ready, v_out, up_switching, dn_switching, mode) begin
        if (unknown(up_on) || unknown(dn_on) || !ready)
            i_out = 0.0 / 0.0;
        else
            i_out = (up_on ? current(mode, 0, v_out) : 0.0) - (dn_on ? current(mode, 1, v_out) : 0.0)
                    + up_switching - dn_switching;
    end

endmodule
