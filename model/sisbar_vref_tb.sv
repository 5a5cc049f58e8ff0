// SISBAR model sweep

module sisbar_vref_tb;

    real temp, vdd, iload;
    integer code;
    logic [5:0] trim;
    real vrefp, vrefn, vref, vcm;
    string points_path, out_path;
    integer points, out, fields, count;

    // parameters from the block simulations, written by the driver
    sisbar_vref #(
        `include "sisbar_vref_params.svh"
    ) model (
        .temp  (temp),
        .vdd   (vdd),
        .iload (iload),
        .trim  (trim),
        .vrefp (vrefp),
        .vrefn (vrefn),
        .vref  (vref),
        .vcm   (vcm)
    );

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
        $finish;
    end

endmodule
