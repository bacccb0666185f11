// Model run: converts a list of input levels with the model and writes one code a line

`timescale 1ps / 1ps

module model_run;

    localparam time PERIOD = 125_000;

    real        vin;
    logic       clk;
    logic       rst_n;
    logic       ns_en;
    logic [9:0] data;
    logic       valid;

    noosar_model converter (
        .vin   (vin),
        .clk   (clk),
        .rst_n (rst_n),
        .en    (1'b1),
        .ns_en (ns_en),
        .data  (data),
        .valid (valid)
    );

    real    levels [$];
    real    vref = 1.2;
    integer enable = 1;
    integer level_file;
    integer code_file;
    integer trace_file = 0;
    integer conversion = 0;
    string  path;

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // Levels in LSB, code 512 at zero input
    initial begin
        real level;
        if (!$value$plusargs("levels=%s", path)) $fatal(1, "model_run: no +levels=FILE");
        level_file = $fopen(path, "r");
        if (level_file == 0) $fatal(1, "model_run: cannot read %s", path);
        while ($fscanf(level_file, "%f", level) == 1)
            levels.push_back(level);
        if (!$feof(level_file)) $fatal(1, "model_run: unparsed line in %s", path);
        $fclose(level_file);
        if (levels.size() == 0) $fatal(1, "model_run: no level in %s", path);

        if (!$value$plusargs("codes=%s", path)) $fatal(1, "model_run: no +codes=FILE");
        code_file = $fopen(path, "w");
        if (code_file == 0) $fatal(1, "model_run: cannot write %s", path);
        if ($value$plusargs("trace=%s", path)) begin
            trace_file = $fopen(path, "w");
            if (trace_file == 0) $fatal(1, "model_run: cannot write %s", path);
        end
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("ns_en=%d", enable));

        ns_en = enable[0];
        vin = (levels[0] - 512.0) * 2.0 * vref / 1024.0;
        rst_n = 1'b0;
        #(PERIOD + PERIOD / 2 + 5_000) rst_n = 1'b1;
    end

    // Next level once the conversion has been read out
    // The share ends on the same clock edge as valid rises, so V_NS is read a step later.
    always @(posedge valid) begin
        #1;
        $fdisplay(code_file, "%0d", data);
        if (trace_file != 0)
            $fdisplay(trace_file, "%0d %.4f %0d %.6e %.6e", conversion, levels[conversion], data,
                      converter.analog.v_ns, converter.analog.residue());
        conversion++;
        if (conversion == levels.size()) begin
            $fclose(code_file);
            if (trace_file != 0) $fclose(trace_file);
            $finish;
        end
        vin = (levels[conversion] - 512.0) * 2.0 * vref / 1024.0;
    end

endmodule
