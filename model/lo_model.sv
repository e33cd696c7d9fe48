// ==============================================================================
// lo_model.sv          ring and prescaler from a table of f(code)
// ==============================================================================

`timescale 1ns / 1ps

module lo_model (
    input  logic [8:0] code,
    output logic       lo_div,
    output logic       known
);

    real frequency_mhz [0:511];

    // table load
    initial begin : load
        int file;
        int entry;
        int fields;
        real value;
        string table_path;

        foreach (frequency_mhz[index])
            frequency_mhz[index] = 0.0;

        if (!$value$plusargs("table=%s", table_path))
            table_path = "lo_table.txt";
        file = $fopen(table_path, "r");
        if (file == 0) begin
            $display("ERROR lo_model: cannot open %s", table_path);
            $fatal(1);
        end
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %f\n", entry, value);
            if (fields == 2 && entry >= 0 && entry < 512 && value > 0.0)
                frequency_mhz[entry] = value;
            else if (fields != -1) begin
                $display("ERROR lo_model: bad line in %s", table_path);
                $fatal(1);
            end
        end
        $fclose(file);
    end

    assign known = frequency_mhz[code] > 0.0;

    // f_div = f(code) / 16, so a half period is 8000 / f ns
    initial begin : oscillate
        lo_div = 1'b0;
        forever begin
            if (frequency_mhz[code] > 0.0)
                #(8000.0 / frequency_mhz[code]) lo_div = ~lo_div;
            else
                @(code);
        end
    end

endmodule
