// SISBAR model sweep

`timescale 1ns / 1ps

module sisbar_vref_tb;

    real temp, vdd, iload;
    integer code;
    logic [5:0] trim;
    logic pd = 1'b0;
    real vrefp, vrefn, vref, vcm, idd;
    real running_vrefp, running_vrefn, running_vref, running_vcm, running_idd;
    real vref_before;
    string points_path, out_path;
    integer points, out, fields, count;
    integer checks = 0;
    integer failures = 0;

    // parameters from the block simulations, written by the driver
    sisbar_vref #(
        `include "sisbar_vref_params.svh"
    ) model (
        .temp  (temp),
        .vdd   (vdd),
        .iload (iload),
        .trim  (trim),
        .pd    (pd),
        .vrefp (vrefp),
        .vrefn (vrefn),
        .vref  (vref),
        .vcm   (vcm),
        .idd   (idd)
    );

    // same parameters and inputs, never powered down
    sisbar_vref #(
        `include "sisbar_vref_params.svh"
    ) running (
        .temp  (temp),
        .vdd   (vdd),
        .iload (iload),
        .trim  (trim),
        .pd    (1'b0),
        .vrefp (running_vrefp),
        .vrefn (running_vrefn),
        .vref  (running_vref),
        .vcm   (running_vcm),
        .idd   (running_idd)
    );

    // Compare the model's outputs with the running copy or with the held state
    task automatic check(input string step, input bit asleep);
        bit good;
        checks = checks + 1;
        if (asleep)
            good = (vref == vref_before) && (vcm != vcm) && (vrefp != vrefp) && (vrefn != vrefn);
        else
            good = (vref == running_vref) && (vcm == running_vcm) && (vrefp == running_vrefp)
                && (vrefn == running_vrefn);
        good = good && (idd == (pd ? model.IDD_PD : running_idd));
        if (!good) begin
            failures = failures + 1;
            $display("sisbar_vref_tb: %s at %0.3f us: vref %.6f, vcm %.6f, idd %.3e", step,
                     $realtime / 1000.0, vref, vcm, idd);
        end
    endtask

    initial begin
        // open the point list and the result table
        if (!$value$plusargs("points=%s", points_path) || !$value$plusargs("out=%s", out_path))
            $fatal(1, "sisbar_vref_tb: give +points=FILE and +out=FILE");
        points = $fopen(points_path, "r");
        if (points == 0)
            $fatal(1, "sisbar_vref_tb: cannot read %s", points_path);
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "sisbar_vref_tb: cannot write %s", out_path);
        $fdisplay(out, "temp vdd iload code vref vcm");

        // evaluate the model at each point
        count = 0;
        while (!$feof(points)) begin
            fields = $fscanf(points, "%f %f %f %d\n", temp, vdd, iload, code);
            if (fields == 4 && code >= 0 && code < 64) begin
                trim = code[5:0];
                #1;
                $fdisplay(out, "%.3f %.4f %.6e %0d %.9f %.9f", temp, vdd, iload, code, vref, vcm);
                count = count + 1;
            end else if (fields != -1) begin
                $fatal(1, "sisbar_vref_tb: unreadable line after %0d points in %s", count, points_path);
            end
        end
        $fclose(points);
        $fclose(out);
        $display("sisbar_vref_tb: %0d points", count);

        // enter power-down at the last point and hold through a change of temperature and supply
        if (count == 0) begin
            temp = 27.0;
            vdd = 3.3;
            iload = 0.0;
            trim = 6'd32;
        end
        $display("sisbar_vref_tb: power-down, wake-up after %0.1f us", model.T_WAKE * 1e6);
        #1;
        check("running", 0);
        vref_before = vref;
        pd = 1'b1;
        #1;
        check("power-down", 1);
        temp = temp + 20.0;
        vdd = vdd + 0.1;
        #1000;
        check("held", 1);

        // a release and a new PD pulse inside the delay restart it
        pd = 1'b0;
        #(0.5 * model.T_WAKE * 1s);
        check("waking", 1);
        pd = 1'b1;
        #100;
        pd = 1'b0;
        #(0.75 * model.T_WAKE * 1s);
        check("waking after a pulse", 1);

        // wake at the delay
        #(0.25 * model.T_WAKE * 1s - 1);
        check("just before wake-up", 1);
        #2;
        check("awake", 0);
        temp = temp - 20.0;
        vdd = vdd - 0.1;
        #1;
        check("awake, back at the last point", 0);

        $display("sisbar_vref_tb: power-down, %0d checks, %0d failures", checks, failures);
        if (failures != 0)
            $fatal(1, "sisbar_vref_tb: the power-down sequence failed");
        $finish;
    end

endmodule
