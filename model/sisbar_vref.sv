// SISBAR real-number reference model

`timescale 1ns / 1ps

module sisbar_vref #(
    // reference conditions of the parameters
    parameter real T_NOM     = 27.0,      // C
    parameter real VDD_NOM   = 3.3,       // V

    // resistor array: drawn unit counts, unit value and its temperature coefficients
    parameter real N_R1      = 13.0,
    parameter real N_R3_BASE = 120.0,
    parameter real N_R2      = 204.0,
    parameter real R_UNIT    = 1602.2,    // Ohm at T_NOM
    parameter real R_TC1     = 0.0,       // 1/C
    parameter real R_TC2     = 0.0,       // 1/C^2

    // R3 trim: units of each segment, bit 0 first, and one closed switch
    parameter real TRIM_W0   = 0.125,
    parameter real TRIM_W1   = 0.25,
    parameter real TRIM_W2   = 0.5,
    parameter real TRIM_W3   = 1.0,
    parameter real TRIM_W4   = 2.0,
    parameter real TRIM_W5   = 4.0,
    parameter real R_SWITCH  = 0.0,       // Ohm at T_NOM
    parameter real R_SWITCH_TC1 = 0.0,    // 1/C

    // Q1 base-emitter voltage at the core current
    parameter real VG0       = 1.2,       // V, extrapolated to 0 K
    parameter real VBE_NOM   = 0.7,       // V at T_NOM
    parameter real ETA       = 3.0,       // curvature

    // 1:8 pair, dVbe = N_DVBE Vt ln 8
    parameter real N_DVBE    = 1.0,
    parameter real N_DVBE_TC = 0.0,       // 1/C

    // core op-amp: systematic offset VA - VB
    parameter real VOS       = 0.0,       // V
    parameter real VOS_TC1   = 0.0,       // V/C
    parameter real VOS_TC2   = 0.0,       // V/C^2
    parameter real VOS_VDD   = 0.0,       // V/V

    // output mirror: k = IOUT / IB
    parameter real K         = 0.5,
    parameter real K_TC1     = 0.0,       // 1/C
    parameter real K_TC2     = 0.0,       // 1/C^2
    parameter real K_VDD     = 0.0,       // 1/V

    // common mode: ICM / IB through Rcm, and the CM amplifier's offset RM - VCM
    parameter real K_CM      = 0.5,
    parameter real R_CM      = 550.0e3,   // Ohm at T_NOM
    parameter real R_CM_TC1  = 0.0,
    parameter real R_CM_TC2  = 0.0,
    parameter real VOS_CM    = 0.0,       // V
    parameter real VOS_CM_TC = 0.0,       // V/C

    // buffers: output minus input, and closed-loop output resistance
    parameter real VOS_P     = 0.0,       // V
    parameter real VOS_P_TC1 = 0.0,
    parameter real VOS_P_TC2 = 0.0,
    parameter real VOS_P_VDD = 0.0,       // V/V
    parameter real VOS_N     = 0.0,
    parameter real VOS_N_TC1 = 0.0,
    parameter real VOS_N_TC2 = 0.0,
    parameter real VOS_N_VDD = 0.0,
    parameter real ROUT_P    = 0.0,       // Ohm
    parameter real ROUT_P_TC = 0.0,       // 1/C
    parameter real ROUT_N    = 0.0,
    parameter real ROUT_N_TC = 0.0,

    // supply current, running and in power-down, and the wake-up delay
    // IDD_PD is the 1 uA bound of the idd_pd row until the pd bench's figure replaces it, and
    // T_WAKE the start-up row's 50 us until the pd bench's wake-up time does.
    parameter real IDD_RUN   = 225.0e-6,  // A, idd row at tt
    parameter real IDD_PD    = 1.0e-6,    // A
    parameter real T_WAKE    = 50.0e-6    // s, from PD falling
) (
    input  real temp,                     // C
    input  real vdd,                      // V
    input  real iload,                    // A, drawn from VREFP into VREFN
    input  logic [5:0] trim,              // TRIM[k] = 1 leaves segment k in R3
    input  logic pd,                      // PD from the controller
    output real vrefp,
    output real vrefn,
    output real vref,
    output real vcm,
    output real idd                       // A
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE    = 1.602176634e-19;
    localparam real KELVIN    = 273.15;

    real dt, dv, tk, vt;
    real r_unit, r1, r3, r2, r_cm;
    real n_r3, r_switch;
    integer closed;
    real vbe1, dvbe, vos_core;
    real i_ptat, i_ctat, i_core;
    real k_out, i_out, v_r2, v_rm;
    real shift_p, shift_n, rout_p, rout_n;
    real vrefp_run, vrefn_run, vref_run, vcm_run;

    // The common mode is not modelled in power-down or during wake-up, so VREFP, VREFN and VCM
    // read NaN there. Any level derived from them then shows that it is undefined.
    localparam real UNDEFINED = 0.0 / 0.0;  // NaN

    logic awake = 1'b1;
    real vref_held = UNDEFINED;
    integer wake_request = 0;
    integer wake_due = 0;

    always @* begin
        dt = temp - T_NOM;
        dv = vdd - VDD_NOM;
        tk = temp + KELVIN;
        vt = BOLTZMANN * tk / CHARGE;

        // unit resistor and the chains
        r_unit = R_UNIT * (1.0 + R_TC1 * dt + R_TC2 * dt * dt);
        r1 = N_R1 * r_unit;
        n_r3 = N_R3_BASE + (trim[0] ? TRIM_W0 : 0.0) + (trim[1] ? TRIM_W1 : 0.0)
             + (trim[2] ? TRIM_W2 : 0.0) + (trim[3] ? TRIM_W3 : 0.0)
             + (trim[4] ? TRIM_W4 : 0.0) + (trim[5] ? TRIM_W5 : 0.0);
        closed = 6 - $countones(trim);
        r_switch = R_SWITCH * (1.0 + R_SWITCH_TC1 * dt);
        r3 = n_r3 * r_unit + closed * r_switch;
        r2 = N_R2 * r_unit;

        // CTAT and PTAT voltages of the pair
        vbe1 = VG0 - (VG0 - VBE_NOM) * tk / (T_NOM + KELVIN)
             - ETA * vt * $ln(tk / (T_NOM + KELVIN));
        dvbe = N_DVBE * (1.0 + N_DVBE_TC * dt) * vt * $ln(8.0);
        vos_core = VOS + VOS_TC1 * dt + VOS_TC2 * dt * dt + VOS_VDD * dv;

        // branch current: VB = VA - Vos sits across R1 above Q2 and across R3 to ground
        i_ptat = (dvbe - vos_core) / r1;
        i_ctat = (vbe1 - vos_core) / r3;
        i_core = i_ptat + i_ctat;

        // mirror copy through the floating R2, centred on RM
        k_out = K * (1.0 + K_TC1 * dt + K_TC2 * dt * dt + K_VDD * dv);
        i_out = k_out * i_core;
        v_r2 = i_out * r2;
        r_cm = R_CM * (1.0 + R_CM_TC1 * dt + R_CM_TC2 * dt * dt);
        v_rm = K_CM * i_core * r_cm + VOS_CM + VOS_CM_TC * dt;

        // buffers
        shift_p = VOS_P + VOS_P_TC1 * dt + VOS_P_TC2 * dt * dt + VOS_P_VDD * dv;
        shift_n = VOS_N + VOS_N_TC1 * dt + VOS_N_TC2 * dt * dt + VOS_N_VDD * dv;
        rout_p = ROUT_P * (1.0 + ROUT_P_TC * dt);
        rout_n = ROUT_N * (1.0 + ROUT_N_TC * dt);
        vrefp_run = v_rm + 0.5 * v_r2 + shift_p - rout_p * iload;
        vrefn_run = v_rm - 0.5 * v_r2 + shift_n + rout_n * iload;
        vref_run = vrefp_run - vrefn_run;
        vcm_run = 0.5 * (vrefp_run + vrefn_run);
    end

    // enter power-down, holding the last running difference
    always @(posedge pd) begin
        if (awake)
            vref_held = vref_run;
        awake = 1'b0;
        wake_request = wake_request + 1;
    end

    // wake T_WAKE after PD falls
    // Each fall schedules its own wake event, and only the latest one counts, so a PD pulse
    // inside the delay restarts it.
    always @(negedge pd) begin
        wake_request = wake_request + 1;
        wake_due <= #(T_WAKE * 1s) wake_request;
    end

    always @(wake_due)
        if (wake_due == wake_request && !pd)
            awake = 1'b1;

    // outputs
    always @* begin
        if (awake) begin
            vrefp = vrefp_run;
            vrefn = vrefn_run;
            vref = vref_run;
            vcm = vcm_run;
        end else begin
            vrefp = UNDEFINED;
            vrefn = UNDEFINED;
            vref = vref_held;
            vcm = UNDEFINED;
        end
        idd = pd ? IDD_PD : IDD_RUN;
    end

endmodule
