`timescale 1ns / 1ps

module digbiquad_tb;

    localparam int LEVELS = 9;

    logic p1 = 1'b0;
    logic p2 = 1'b0;
    real vin = 0.0;
    real v1, vout;

    digbiquad #(.LEVELS(LEVELS)) dut (.p1(p1), .p2(p2), .vin(vin), .v1(v1), .vout(vout));

    string parameters_file, input_file, output_file, name;
    int parameters, inputs, outputs, levels_read, count;
    real value, level_value, gain_value;

    task automatic fail(input string message);
        $display("model: %s", message);
        $fatal(1);
    endtask

    initial begin
        // after the model's own defaults at time zero
        #0.1;
        if (!$value$plusargs("parameters=%s", parameters_file)) fail("no +parameters file");
        if (!$value$plusargs("input=%s", input_file)) fail("no +input file");
        if (!$value$plusargs("output=%s", output_file)) fail("no +output file");

        // "name value" lines, then "gain LEVEL GAIN" in ascending levels
        parameters = $fopen(parameters_file, "r");
        if (parameters == 0) fail({"cannot read ", parameters_file});
        levels_read = 0;
        while (!$feof(parameters)) begin
            if ($fscanf(parameters, "%s", name) != 1) break;
            if (name == "gain") begin
                if ($fscanf(parameters, "%f %f", level_value, gain_value) != 2) fail("a gain line without level and gain");
                if (levels_read == LEVELS) fail("more gain lines than levels");
                dut.level[levels_read] = level_value;
                dut.gain[levels_read] = gain_value;
                levels_read++;
                continue;
            end
            if ($fscanf(parameters, "%f", value) != 1) fail({"no value for ", name});
            case (name)
                "ca": dut.ca = value;
                "cb": dut.cb = value;
                "c1": dut.c1 = value;
                "c2": dut.c2 = value;
                "c3": dut.c3 = value;
                "c4": dut.c4 = value;
                "vsg": dut.vsg = value;
                "gbw_hz": dut.gbw = value;
                "slew_v_per_s": dut.slew = value;
                "settle_s": dut.settle = value;
                default: fail({"unknown parameter ", name});
            endcase
        end
        $fclose(parameters);
        if (levels_read != LEVELS) fail("the gain table needs one line a level");

        // one vin - vsg a cycle in, vout - vsg and v1 a cycle out
        inputs = $fopen(input_file, "r");
        if (inputs == 0) fail({"cannot read ", input_file});
        outputs = $fopen(output_file, "w");
        if (outputs == 0) fail({"cannot write ", output_file});
        count = 0;
        while ($fscanf(inputs, "%f", value) == 1) begin
            #1 p1 = 1'b1;
            #47 p1 = 1'b0;
            #1 $fdisplay(outputs, "%.12e %.12e", vout, v1);
            vin = value;
            #1 p2 = 1'b1;
            #47 p2 = 1'b0;
            #3;
            count++;
        end
        if (!$feof(inputs)) fail({"unread input in ", input_file});
        $fclose(inputs);
        $fclose(outputs);
        if (count == 0) fail("the input record is empty");
        $finish;
    end

endmodule
