// HALIS model testbench
`timescale 1ns / 1ps

module model_tb;

    localparam real PI = 3.14159265358979;
    localparam int  CYCLES_PER_CONVERSION = 47;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic mode = 1'b0;
    logic step, d, clka, rst, swap, half, ref_en, sel, pre, smp, done;
    logic [2:0]  inv;
    logic [7:0]  b;
    logic [12:0] code;
    real vin = 0.0;
    real vr = 0.5;

    halis_ctrl control (
        .clk(clk), .rst_n(rst_n), .mode(mode), .step(step), .d(d), .clka(clka), .rst(rst), .inv(inv),
        .swap(swap), .half(half), .ref_en(ref_en), .sel(sel), .pre(pre), .smp(smp), .b(b), .code(code),
        .done(done)
    );

    halis_model analog (
        .clka(clka), .rst(rst), .inv(inv), .swap(swap), .half(half), .ref_en(ref_en), .sel(sel), .pre(pre),
        .smp(smp), .b(b), .vin(vin), .vr(vr), .step(step), .d(d)
    );

    // Run settings
    string codes_path, inputs_path, waveform;
    integer record, cycles, codes_file, inputs_file, written, clock_count, clock_limit;
    real amplitude, frequency, conversion_time, ramp_start, ramp_stop, release_time;
    real inputs [$];
    bit sweep, ramp;

    // Clock pin, 1 MHz
    always #500 clk = ~clk;

    initial begin
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_tb: give +codes=PATH");
        if (!$value$plusargs("mode=%d", mode)) mode = 1'b0;
        if (!$value$plusargs("vr=%f", vr)) vr = 0.5;
        conversion_time = CYCLES_PER_CONVERSION * (mode ? 8000.0 : 1000.0) * 1.0e-9;

        // DC inputs from a file, one conversion each, a ramp, or a coherent sine
        sweep = $value$plusargs("inputs=%s", inputs_path);
        if (!$value$plusargs("waveform=%s", waveform)) waveform = "sine";
        ramp = waveform == "ramp";
        if (!sweep && !ramp && waveform != "sine") $fatal(1, "model_tb: unknown waveform %s", waveform);
        if (sweep) begin
            read_inputs();
            record = inputs.size();
            vin = inputs[0];
        end else if (ramp) begin
            if (!$value$plusargs("record=%d", record)) record = 65536;
            if (!$value$plusargs("ramp_start=%f", ramp_start)) ramp_start = -1.01;
            if (!$value$plusargs("ramp_stop=%f", ramp_stop)) ramp_stop = 1.01;
            vin = ramp_start * vr;
        end else begin
            if (!$value$plusargs("record=%d", record)) record = 4096;
            if (!$value$plusargs("cycles=%d", cycles)) cycles = 67;
            if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.977;
            frequency = cycles / (record * conversion_time);
        end

        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0) $fatal(1, "model_tb: cannot write %s", codes_path);
        if (sweep) begin
            $fdisplay(codes_file, "# halis model, DC sweep, mode %0d, vr %g", mode, vr);
        end else if (ramp) begin
            $fdisplay(codes_file, "# halis model, ramp from %g to %g VR, mode %0d, vr %g", ramp_start, ramp_stop,
                      mode, vr);
            $fdisplay(codes_file, "# record = %0d", record);
        end else begin
            $fdisplay(codes_file, "# halis model, coherent sine, mode %0d, vr %g, amplitude %g VR, %g Hz",
                      mode, vr, amplitude, frequency);
            $fdisplay(codes_file, "# record = %0d", record);
            $fdisplay(codes_file, "# cycles = %0d", cycles);
        end
        $display("model_tb: %0d conversions at %s, writing %s", record, mode ? "125 kHz" : "1 MHz", codes_path);

        // Bound the run by the CLK count: reset, bias wait, every conversion and some margin
        clock_limit = ((record + 3) * CYCLES_PER_CONVERSION) * (mode ? 8 : 1) + 500;
        written = 0;
        clock_count = 0;

        // Hold RST_N until CLKA has made a few STEPs in the chosen mode
        // The sequencer's reset then ends with its mode acknowledge known, so the bias wait starts in that mode.
        release_time = 100000.0;
        #(release_time) rst_n = 1'b1;
    end

    task automatic read_inputs();
        string line;
        real value;
        inputs_file = $fopen(inputs_path, "r");
        if (inputs_file == 0) $fatal(1, "model_tb: cannot open %s", inputs_path);
        while ($fgets(line, inputs_file) > 0)
            if ($sscanf(line, "%f", value) == 1) inputs.push_back(value);
        $fclose(inputs_file);
        if (inputs.size() == 0) $fatal(1, "model_tb: no inputs in %s", inputs_path);
    endtask

    // Sine or ramp input, updated once a CLKA cycle
    always @(posedge clka)
        if (ramp)
            vin = vr * (ramp_start + (ramp_stop - ramp_start) * ($realtime - release_time) * 1.0e-9
                                     / (record * conversion_time));
        else if (!sweep)
            vin = amplitude * vr * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);

    // One code per conversion
    always @(posedge done) begin
        if (sweep) $fdisplay(codes_file, "%.9f %0d", vin, $signed(code));
        else       $fdisplay(codes_file, "%0d", $signed(code));
        written++;
        if (written % 1024 == 0) $display("model_tb: %0d of %0d codes", written, record);
        if (written == record) begin
            $fclose(codes_file);
            $finish;
        end
        if (sweep) vin = inputs[written];
    end

    always @(posedge clk) begin
        clock_count++;
        if (clock_count > clock_limit)
            $fatal(1, "model_tb: only %0d codes after %0d CLK cycles", written, clock_count);
    end

endmodule
