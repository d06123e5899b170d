`timescale 1ns/1ps

// Complex-envelope model of the driver: y = s(t) (a1 x + a3 |x|^2 x + a5 |x|^4 x) into a Rapp output
// limiter. a1, a3 and a5 come from two-tone windows at -35 and -20 dBm at codes 0, 4 and 7 and with
// aux_en low, and the other codes are linear in each complex coefficient against their DC vb_aux.
// |x|^2 is held at the strongest window's peak envelope power, and above it the limiter alone
// carries compression, so the a5 term cannot turn the gain back up.
// Wake-up states are normalised to 0..1. s(t) is the main-pair current, taken as the square of the
// vb_main state times the cascode state, and the coefficients blend from the aux-off set to the trim
// set with the vb_aux state.

module qualinea_model (
    input  logic       bias_on, charge, cas_on, aux_en,
    input  logic [2:0] trim,
    input  real        in_re, in_im,
    output real        out_re, out_im,
    output real        idd_ma,
    output logic       settled
);

    localparam real STEP_NS = 0.05;
    localparam int  OFF = 8;

    string names [0:255];
    real   values [0:255];
    int    count = 0;
    real a1_re [0:8], a1_im [0:8], a3_re [0:8], a3_im [0:8], a5_re [0:8], a5_im [0:8], idd_set [0:8];
    real sat_amp, sat_order, clamp_power_w, idd_off_ua;
    real tau_raw_ns, tau_main_ns, tau_charge_ns, tau_cas_ns, tau_aux_ns, settled_offset;
    bit  loaded = 0;

    real vb_raw = 0.0, vb_main = 0.0, cascode = 0.0, vb_aux = 0.0;
    real aux_kick, aux_cas_kick;
    bit  cascode_was_on = 0;
    real gain = 0.0;

    // parameter file
    function automatic real lookup(input string name);
        for (int i = 0; i < count; i++)
            if (names[i] == name)
                return values[i];
        $fatal(1, "qualinea_model: parameter %s missing", name);
        return 0.0;
    endfunction

    initial begin : load
        string path, line, name, set_name;
        int    handle, number, fields;
        real   value;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "qualinea_model: no +model_params=PATH");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "qualinea_model: cannot open %s", path);
        number = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0)
                break;
            number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            name = "";
            fields = $sscanf(line, "%s %f", name, value);
            if (fields <= 0 && name == "")
                continue;
            if (fields != 2)
                $fatal(1, "qualinea_model: %s:%0d unreadable: %s", path, number, line);
            if (count == 256)
                $fatal(1, "qualinea_model: %s has too many lines", path);
            names[count] = name;
            values[count] = value;
            count++;
        end
        $fclose(handle);

        for (int k = 0; k <= 8; k++) begin
            if (k == OFF)
                set_name = "off";
            else
                set_name = $sformatf("%0d", k);
            a1_re[k]   = lookup({"a1_re_", set_name});
            a1_im[k]   = lookup({"a1_im_", set_name});
            a3_re[k]   = lookup({"a3_re_", set_name});
            a3_im[k]   = lookup({"a3_im_", set_name});
            a5_re[k]   = lookup({"a5_re_", set_name});
            a5_im[k]   = lookup({"a5_im_", set_name});
            idd_set[k] = lookup({"idd_ma_", set_name});
        end
        sat_amp        = lookup("sat_amp");
        sat_order      = lookup("sat_order");
        idd_off_ua     = lookup("idd_off_ua");
        clamp_power_w  = lookup("clamp_power_w");

        tau_raw_ns     = lookup("tau_raw_ns");
        tau_main_ns    = lookup("tau_main_ns");
        tau_charge_ns  = lookup("tau_charge_ns");
        tau_cas_ns     = lookup("tau_cas_ns");
        tau_aux_ns     = lookup("tau_aux_ns");
        settled_offset = lookup("settled_offset");
        aux_kick       = lookup("aux_kick");
        aux_cas_kick   = lookup("aux_cas_kick");
        loaded = 1;
    end

    // exact step of a first-order lag
    function automatic real follow(input real state, input real target, input real tau_ns);
        return target + (state - target) * $exp(-STEP_NS / tau_ns);
    endfunction

    // bias state
    // Power-down discharges every state along its own time constant, and the
    // vb_aux pull-down holds it at zero while aux_en is low. While charge is
    // high, vb_aux follows 1 + aux_kick with the fast-charge time constant,
    // because the charge switch shorts its filter resistor and the vb_main ramp
    // kicks it above its final value. The replica loop then pulls it back with
    // tau_aux_ns. Switching the cascodes on kicks vb_aux up once more by
    // aux_cas_kick, through the auxiliary devices' gate-drain capacitance.
    always begin
        #(STEP_NS);
        if (loaded) begin
            vb_raw  = follow(vb_raw, bias_on ? 1.0 : 0.0, tau_raw_ns);
            vb_main = follow(vb_main, vb_raw, charge ? tau_charge_ns : tau_main_ns);
            cascode = follow(cascode, (bias_on && cas_on) ? 1.0 : 0.0, tau_cas_ns);
            if (!aux_en)
                vb_aux = 0.0;
            else if (charge)
                vb_aux = follow(vb_aux, 1.0 + aux_kick, tau_charge_ns);
            else
                vb_aux = follow(vb_aux, bias_on ? 1.0 : 0.0, tau_aux_ns);
            if (aux_en && bias_on && cas_on && !cascode_was_on)
                vb_aux = vb_aux + aux_cas_kick;
            cascode_was_on = bias_on && cas_on;
            gain    = vb_main * vb_main * cascode;
        end
    end

    // comparator
    // It reads high while charge shorts its inputs, as the transistor comparator does.
    always_comb
        settled = bias_on && (charge || vb_raw - vb_main <= settled_offset);

    // RF path
    function automatic real rapp_gain(input real amplitude);
        return 1.0 / (1.0 + (amplitude / sat_amp) ** (2.0 * sat_order)) ** (1.0 / (2.0 * sat_order));
    endfunction

    always @* begin : rf
        real drive, power, blend, c_re, c_im, y_re, y_im, amplitude, limited;
        int  k;

        k = trim;
        blend = aux_en ? vb_aux : 0.0;
        drive = in_re * in_re + in_im * in_im;
        power = drive > clamp_power_w ? clamp_power_w : drive;
        c_re = a1_re[OFF] + a3_re[OFF] * power + a5_re[OFF] * power * power;
        c_im = a1_im[OFF] + a3_im[OFF] * power + a5_im[OFF] * power * power;
        c_re = c_re + blend * (a1_re[k] + a3_re[k] * power + a5_re[k] * power * power - c_re);
        c_im = c_im + blend * (a1_im[k] + a3_im[k] * power + a5_im[k] * power * power - c_im);
        y_re = gain * (c_re * in_re - c_im * in_im);
        y_im = gain * (c_re * in_im + c_im * in_re);

        // The limiter starts at the clamp and is scaled to unity there. Acting at every drive,
        // a soft limiter adds IM3 that the polynomial cancels at the fit drives only.
        limited = 1.0;
        if (drive > clamp_power_w && loaded) begin
            amplitude = $sqrt(y_re * y_re + y_im * y_im);
            limited = rapp_gain(amplitude) / rapp_gain(amplitude * $sqrt(clamp_power_w / drive));
        end
        out_re = y_re * limited;
        out_im = y_im * limited;

        idd_ma = idd_off_ua * 1e-3 + gain * (idd_set[OFF] + blend * (idd_set[k] - idd_set[OFF]));
    end

endmodule
