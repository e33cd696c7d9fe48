// ==============================================================================
// model_parameters.sv  fitted parameters read from the model bench's file
// ==============================================================================

package model_parameters;

    // One "name value" pair a line; the file is named by +params=PATH.
    function automatic real model_value(input string name);
        string path;
        string key;
        real   value;
        int    file;
        int    fields;
        bit    found;

        if (!$value$plusargs("params=%s", path))
            path = "model_parameters.txt";
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR model_parameters: cannot open %s", path);
            $fatal(1);
        end

        found = 1'b0;
        model_value = 0.0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %f\n", key, value);
            if (fields == 2) begin
                if (key == name) begin
                    found = 1'b1;
                    model_value = value;
                end
            end else if (fields != -1) begin
                $display("ERROR model_parameters: bad line in %s", path);
                $fatal(1);
            end
        end
        $fclose(file);

        if (!found) begin
            $display("ERROR model_parameters: %s has no %s", path, name);
            $fatal(1);
        end
    endfunction

endpackage
