// Testbench of the pump model on the loop filter, giving the charge per cycle of each train.
`timescale 1ps / 1fs

module opatrak_tb;

    // LOOP FILTER
    // 10 pF in series with 5 kohm, shunted by 1 pF and the pump's own capacitance, with
    // the transistor bench's restore of the filter capacitor to the set point through
    // 10 ohm in each window's tail.
    localparam real C_SHUNT = 1e-12;
    localparam real C_FILTER = 10e-12;
    localparam real R_FILTER = 5e3;
    localparam real R_RESTORE = 10.0;
    localparam real STEP_PS = 1.0;

    logic up, dn, sel;
    real  v_out, v_filter, i_out, c_out, v_previous;
    logic up_on, dn_on, ready;

    opatrak dut (
        .up(up), .dn(dn), .sel(sel), .v_out(v_out), .i_out(i_out), .c_out(c_out),
        .up_on(up_on), .dn_on(dn_on), .ready(ready)
    );

    // $isunknown misreads some nets in Icarus, so levels are compared one by one
    function logic unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    // STIMULUS AND WINDOWS
    // +stimulus=FILE holds lines "time_ps up dn sel", rising in time, with 0, 1, x or z.
    // +setpoint=V, +start_ps, +window_ps, +windows=N and +cycles=N give the measured windows,
    // +restore_from_ps and +restore_to_ps the restore interval within each window.
    // +result=FILE receives one line per measured window: index and charge per cycle (C).
    reg [8*256:1] stimulus_path, result_path;
    real   setpoint, start_ps, window_ps, restore_from_ps, restore_to_ps;
    int    windows, cycles;

    task need_real(input reg [8*32:1] name, output real value);
        reg [8*40:1] format;
        format = {name, "=%f"};
        if (!$value$plusargs(format, value)) $fatal(1, "opatrak_tb: no +%0s", name);
    endtask

    task need_int(input reg [8*32:1] name, output int value);
        reg [8*40:1] format;
        format = {name, "=%d"};
        if (!$value$plusargs(format, value)) $fatal(1, "opatrak_tb: no +%0s", name);
    endtask

    real  event_time [$];
    logic event_up [$], event_dn [$], event_sel [$];

    task read_stimulus(input reg [8*256:1] path);
        int file, count;
        real time_ps, last_ps;
        logic up_level, dn_level, sel_level;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "opatrak_tb: cannot open %0s", path);
        last_ps = -1.0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %b %b %b\n", time_ps, up_level, dn_level, sel_level);
            if (count == -1 || count == 0) break;
            if (count != 4) $fatal(1, "opatrak_tb: %0s: a line without time, up, dn and sel", path);
            if (time_ps < last_ps) $fatal(1, "opatrak_tb: %0s: times must not fall", path);
            last_ps = time_ps;
            event_time.push_back(time_ps);
            event_up.push_back(up_level);
            event_dn.push_back(dn_level);
            event_sel.push_back(sel_level);
        end
        $fclose(file);
        if (event_time.size() == 0) $fatal(1, "opatrak_tb: %0s holds no events", path);
    endtask

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "opatrak_tb: no +stimulus=FILE");
        if (!$value$plusargs("result=%s", result_path)) $fatal(1, "opatrak_tb: no +result=FILE");
        need_real("setpoint", setpoint);
        need_real("start_ps", start_ps);
        need_real("window_ps", window_ps);
        need_real("restore_from_ps", restore_from_ps);
        need_real("restore_to_ps", restore_to_ps);
        need_int("windows", windows);
        need_int("cycles", cycles);
        if (windows < 1 || cycles < 1 || window_ps <= 0.0) $fatal(1, "opatrak_tb: bad window arguments");
        read_stimulus(stimulus_path);
    end

    // INPUTS
    initial begin
        up = 1'b0;
        dn = 1'b0;
        sel = 1'b0;
        #0;
        foreach (event_time[index]) begin
            #(event_time[index] - $realtime);
            up = event_up[index];
            dn = event_dn[index];
            sel = event_sel[index];
        end
    end

    // INTEGRATION
    // Forward Euler at 1 ps, which is 1/100 of the fastest time constant (restore).
    real charge, stop_ps, restoring;
    int  window, result_file;

    initial begin
        v_out = 0.0;
        v_filter = 0.0;
        #0;
        v_out = setpoint;
        v_filter = setpoint;
        wait (ready === 1'b1);
        result_file = $fopen(result_path, "w");
        if (result_file == 0) $fatal(1, "opatrak_tb: cannot write %s", result_path);
        stop_ps = start_ps + windows * window_ps;
        window = -1;
        charge = 0.0;
        while ($realtime < stop_ps) begin
            #(STEP_PS);
            // Unknown output after reset
            if (unknown(up_on) || unknown(dn_on) || unknown(ready) || i_out != i_out)
                $fatal(1, "opatrak_tb: unknown model output at %0.1f ps (%b %b %b %g)", $realtime, up_on, dn_on, ready, i_out);
            restoring = 0.0;
            if ($realtime > 0.0) begin
                real offset;
                offset = $realtime - window_ps * $floor($realtime / window_ps);
                if (offset > restore_from_ps && offset <= restore_to_ps) restoring = 1.0;
            end
            v_filter = v_filter + STEP_PS * 1e-12 / C_FILTER
                       * ((v_out - v_filter) / R_FILTER - restoring * (v_filter - setpoint) / R_RESTORE);
            v_previous = v_out;
            v_out = v_out + STEP_PS * 1e-12 / (C_SHUNT + c_out) * (i_out - (v_out - v_filter) / R_FILTER);
            if ($realtime > start_ps) begin
                if (window < 0) window = 0;
                // load current, as the transistor bench senses it: the pump's own
                // capacitance on OUT keeps its share
                charge = charge + i_out * STEP_PS * 1e-12 - c_out * (v_out - v_previous);
                if ($realtime >= start_ps + (window + 1) * window_ps - 0.5 * STEP_PS) begin
                    $fdisplay(result_file, "%0d %.9e", window, charge / cycles);
                    window = window + 1;
                    charge = 0.0;
                end
            end
        end
        $fclose(result_file);
        $finish;
    end

endmodule
