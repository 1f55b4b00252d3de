// HALIS analog top, real-number model
`timescale 1ns / 1ps

module halis_model (
    input  logic       clka,
    input  logic       rst,
    input  logic [2:0] inv,
    input  logic       swap,
    input  logic       half,
    input  logic       ref_en,
    input  logic       sel,
    input  logic       pre,
    input  logic       smp,
    input  logic [7:0] b,
    input  real        vin,
    input  real        vr,
    output logic       step,
    output logic       d
);

    // Clock generator delays at tt, from CLKA edges
    localparam realtime STEP_DELAY = 16.4;
    localparam realtime PH1_DELAY  = 56.4;
    localparam realtime PH2_DELAY  = 28.2;

    localparam real BOLTZMANN = 1.380649e-23;
    localparam int  PARAMETER_COUNT = 30;

    // Parameters, read from the file named by +model_params
    string names [PARAMETER_COUNT];
    real   values [PARAMETER_COUNT];
    bit    given [PARAMETER_COUNT];

    real ota_gain, ota_offset, ota_noise;
    real comparator_offset, comparator_noise;
    real c3p, c3n, c4p, c4n, c5p, c5n, csum;
    real dac_gain, temperature;
    real weight_p [8];
    real weight_n [8];
    real dummy_p, dummy_n;

    // State: node voltages against VCM, charges of the summing islands
    real outp, outn, sump, sumn;
    real charge_p, charge_n;
    real c4_charge_p, c4_charge_n;
    real sample_p, sample_n;
    real residue;
    real vo;
    integer seed;
    logic ph1, ph2;

    function automatic real gaussian();
        gaussian = $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // Text helpers of the parameter reader
    function automatic bit is_space(byte character);
        is_space = character == " " || character == "\t" || character == "\r" || character == "\n";
    endfunction

    function automatic string trim(string text);
        integer first, last;
        first = 0;
        last = text.len() - 1;
        while (first <= last && is_space(text[first])) first++;
        while (last >= first && is_space(text[last])) last--;
        if (first > last) trim = "";
        else trim = text.substr(first, last);
    endfunction

    function automatic bit is_word(string text);
        is_word = text.len() > 0;
        for (int i = 0; i < text.len(); i++)
            if (!(text[i] >= "a" && text[i] <= "z" || text[i] >= "A" && text[i] <= "Z"
                  || text[i] >= "0" && text[i] <= "9" || text[i] == "_")) is_word = 0;
    endfunction

    function automatic bit is_number(string text);
        is_number = text.len() > 0;
        for (int i = 0; i < text.len(); i++)
            if (!(text[i] >= "0" && text[i] <= "9" || text[i] == "+" || text[i] == "-" || text[i] == "."
                  || text[i] == "e" || text[i] == "E")) is_number = 0;
    endfunction

    // Parameter file
    task automatic read_parameters();
        string path, line, name, rest;
        integer file, count, cut, i;
        real value;

        names[0] = "ota_gain";           names[1] = "ota_offset";
        names[2] = "ota_noise";          names[3] = "comparator_offset";
        names[4] = "comparator_noise";   names[5] = "c3p";
        names[6] = "c3n";                names[7] = "c4p";
        names[8] = "c4n";                names[9] = "c5p";
        names[10] = "c5n";               names[11] = "csum";
        names[12] = "dac_gain";          names[13] = "temperature";
        for (i = 0; i < 8; i++) begin
            names[14 + i] = $sformatf("dac_weight_p_%0d", i);
            names[22 + i] = $sformatf("dac_weight_n_%0d", i);
        end
        for (i = 0; i < PARAMETER_COUNT; i++) given[i] = 0;

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "halis_model: no parameter file, give +model_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "halis_model: cannot open parameter file %s", path);

        while ($fgets(line, file) > 0) begin
            // Drop the comment and blank lines
            cut = -1;
            for (i = 0; i < line.len() && cut < 0; i++)
                if (line[i] == "#") cut = i;
            if (cut == 0) line = "";
            else if (cut > 0) line = line.substr(0, cut - 1);
            line = trim(line);
            if (line.len() == 0) continue;

            // Split at the equals sign
            cut = -1;
            for (i = 0; i < line.len() && cut < 0; i++)
                if (line[i] == "=") cut = i;
            if (cut < 1 || cut == line.len() - 1)
                $fatal(1, "halis_model: %s: no 'name = value' in line '%s'", path, line);
            name = trim(line.substr(0, cut - 1));
            rest = trim(line.substr(cut + 1, line.len() - 1));
            if (!is_word(name))
                $fatal(1, "halis_model: %s: bad name in line '%s'", path, line);
            if (!is_number(rest) || $sscanf(rest, "%f", value) != 1)
                $fatal(1, "halis_model: %s: bad value in line '%s'", path, line);

            count = 0;
            for (i = 0; i < PARAMETER_COUNT; i++)
                if (names[i] == name) begin
                    if (given[i]) $fatal(1, "halis_model: %s: %s given twice", path, name);
                    values[i] = value;
                    given[i] = 1;
                    count = 1;
                end
            if (count == 0)
                $fatal(1, "halis_model: %s: unknown parameter %s", path, name);
        end
        $fclose(file);

        for (i = 0; i < PARAMETER_COUNT; i++)
            if (!given[i]) $fatal(1, "halis_model: %s: %s missing", path, names[i]);

        ota_gain          = values[0];
        ota_offset        = values[1];
        ota_noise         = values[2];
        comparator_offset = values[3];
        comparator_noise  = values[4];
        c3p = values[5];  c3n = values[6];
        c4p = values[7];  c4n = values[8];
        c5p = values[9];  c5n = values[10];
        csum = values[11];
        dac_gain = values[12];
        temperature = values[13];
        dummy_p = dac_gain;
        dummy_n = dac_gain;
        for (i = 0; i < 8; i++) begin
            weight_p[i] = values[14 + i];
            weight_n[i] = values[22 + i];
            dummy_p -= weight_p[i];
            dummy_n -= weight_n[i];
        end

        if (ota_gain <= 0 || temperature < 0 || csum < 0 || dac_gain <= 0 || ota_noise < 0 || comparator_noise < 0)
            $fatal(1, "halis_model: %s: gain, temperature, csum, dac_gain or a noise is out of range", path);
        if (c3p <= 0 || c3n <= 0 || c4p <= 0 || c4n <= 0 || c5p <= 0 || c5n <= 0)
            $fatal(1, "halis_model: %s: a capacitor is not positive", path);
        // The dummy's share is what the bit weights leave of the DAC gain, so it must not be negative.
        if (dummy_p < -1.0e-9 || dummy_n < -1.0e-9)
            $fatal(1, "halis_model: %s: the bit weights exceed dac_gain", path);

        if (!$value$plusargs("model_seed=%d", seed)) seed = 1;
        $display("halis_model: parameters from %s, seed %0d", path, seed);
    endtask

    // Settle the integrator for the charges on both summing islands
    // Each island holds C3 to its output, csum, and extra capacitance to fixed plates, whose charge is in drive.
    // The CMFB holds outp = -outn, the OTA sets Vo = -A (sump - sumn - Vos), and the summing common mode floats.
    task automatic settle(input real drive_p, input real extra_p, input real drive_n, input real extra_n,
                         input real offset);
        real total_p, total_n;
        total_p = c3p + csum + extra_p;
        total_n = c3n + csum + extra_n;
        vo = -(drive_p / total_p - drive_n / total_n - offset)
             / (1.0 / ota_gain + 0.5 * c3p / total_p + 0.5 * c3n / total_n);
        outp = 0.5 * vo;
        outn = -0.5 * vo;
        sump = (drive_p + c3p * outp) / total_p;
        sumn = (drive_n + c3n * outn) / total_n;
        charge_p = c3p * (sump - outp) + csum * sump;
        charge_n = c3n * (sumn - outn) + csum * sumn;
    endtask

    // SR closed: each output joins its own summing node
    task automatic short_c3();
        vo = ota_offset * ota_gain / (1.0 + ota_gain);
        outp = 0.5 * vo;
        outn = -0.5 * vo;
        sump = outp;
        sumn = outn;
        charge_p = csum * sump;
        charge_n = csum * sumn;
    endtask

    // C5 onto C3, with the reference that d selects
    // The sampling and the transfer each leave kT/C on C5.
    task automatic integrate();
        real reference_p, reference_n, offset;
        reference_p = (d ? 0.5 : -0.5) * vr + gaussian() * $sqrt(BOLTZMANN * temperature / c5p);
        reference_n = (d ? -0.5 : 0.5) * vr + gaussian() * $sqrt(BOLTZMANN * temperature / c5n);
        offset = ota_offset + ota_noise * gaussian();
        settle(charge_p + c5p * (reference_p - sample_p), c5p,
              charge_n + c5n * (reference_n - sample_n), c5n, offset);
    endtask

    // C4 gives back each output's charge to the opposite summing node
    task automatic invert();
        settle(charge_p + c4_charge_n, c4n, charge_n + c4_charge_p, c4p, ota_offset + ota_noise * gaussian());
    endtask

    // Split DAC top plates, differential
    function automatic real dac_output();
        real level;
        integer i;
        level = -0.5 * (dummy_p + dummy_n) * vr;
        for (i = 0; i < 8; i++)
            level += 0.5 * (weight_p[i] + weight_n[i]) * (b[i] ? vr : -vr);
        dac_output = level - dac_gain * residue;
    endfunction

    // Comparator: d is high when its input exceeds the offset
    task automatic decide(input real level);
        d = level - comparator_offset + comparator_noise * gaussian() > 0.0;
    endtask

    initial begin
        read_parameters();
        ph1 = 1'b0;
        ph2 = 1'b0;
        step = 1'b0;
        d = 1'b0;
        residue = 0.0;
        sample_p = 0.0;
        sample_n = 0.0;
        c4_charge_p = 0.0;
        c4_charge_n = 0.0;
        short_c3();
    end

    // Clock generator
    always @(posedge clka) begin
        ph2 = 1'b0;
        #(STEP_DELAY) step = 1'b1;
        #(PH1_DELAY - STEP_DELAY) ph1 = 1'b1;
    end

    always @(negedge clka) begin
        ph1 = 1'b0;
        step = 1'b0;
        #(PH2_DELAY) ph2 = 1'b1;
    end

    // PH1 rising: SR, C4 reset, integrator decision
    always @(posedge ph1) begin
        if (rst || inv[1]) short_c3();
        if (inv[0]) begin
            c4_charge_p = 0.0;
            c4_charge_n = 0.0;
        end
        if (!sel) decide(vo);
    end

    // PH1 falling: C5 and the SAR bottom plates hold their samples
    always @(negedge ph1) begin
        sample_p = half ? 0.0 : swap ? -0.5 * vin : 0.5 * vin;
        sample_n = -sample_p;
        sample_p += gaussian() * $sqrt(BOLTZMANN * temperature / c5p);
        sample_n += gaussian() * $sqrt(BOLTZMANN * temperature / c5n);
        if (smp) residue = vo;
    end

    // PH2 rising: SAR decision, integration step, charge inversion
    always @(posedge ph2) begin
        if (rst || inv[1]) short_c3();
        if (sel) decide(dac_output());
        if (ref_en) integrate();
        if (inv[0]) begin
            c4_charge_p = -c4p * outp;
            c4_charge_n = -c4n * outn;
        end
        if (inv[2]) invert();
    end

endmodule
