`include "constants.vams"
`include "disciplines.vams"

// attenuator, written by sielay.build from specs/attenuator.yaml; do not edit
// each side's string as its units of 4 res_xhigh_po stripes 2.85 um wide at the kit's typical model
// (body and two heads, the heads with their temperature coefficients) up to the selected tap, in series with
// the tap switch: 8 base fingers and the trim word's fingers of pfet_01v8_lvt, 1 um by 0.35 um,
// at the characterisation run's on-resistance at tt (switch_ron.csv); step words above 12 select no tap
module attenuator(
    inp, inn, outp, outn, step_0, step_1, step_2, step_3, trim_0, trim_1, trim_2, vdd, vss
);
    input inp, inn, step_0, step_1, step_2, step_3, trim_0, trim_1, trim_2;
    output outp, outn;
    inout vdd, vss;
    electrical inp, inn, outp, outn, step_0, step_1, step_2, step_3, trim_0, trim_1, trim_2, vdd, vss;

    parameter real head_tc1 = -0.00043;
    parameter real head_tc2 = -1.3e-05;
    parameter real head_tnom = 25;
    parameter real body_ap_0 = 198126.8 from (0:inf);
    parameter real heads_ap_0 = 358.1351 from [0:inf);
    parameter real body_ap_1 = 37353.76 from (0:inf);
    parameter real heads_ap_1 = 358.1351 from [0:inf);
    parameter real body_ap_2 = 44440.37 from (0:inf);
    parameter real heads_ap_2 = 358.1351 from [0:inf);
    parameter real body_ap_3 = 52901.36 from (0:inf);
    parameter real heads_ap_3 = 358.1351 from [0:inf);
    parameter real body_ap_4 = 62937.15 from (0:inf);
    parameter real heads_ap_4 = 358.1351 from [0:inf);
    parameter real body_ap_5 = 74862.71 from (0:inf);
    parameter real heads_ap_5 = 358.1351 from [0:inf);
    parameter real body_ap_6 = 89035.93 from (0:inf);
    parameter real heads_ap_6 = 358.1351 from [0:inf);
    parameter real body_ap_7 = 105900.6 from (0:inf);
    parameter real heads_ap_7 = 358.1351 from [0:inf);
    parameter real body_ap_8 = 125929.3 from (0:inf);
    parameter real heads_ap_8 = 358.1351 from [0:inf);
    parameter real body_ap_9 = 149723.1 from (0:inf);
    parameter real heads_ap_9 = 358.1351 from [0:inf);
    parameter real body_ap_10 = 178026.6 from (0:inf);
    parameter real heads_ap_10 = 358.1351 from [0:inf);
    parameter real body_ap_11 = 211641.5 from (0:inf);
    parameter real heads_ap_11 = 358.1351 from [0:inf);
    parameter real body_ap_12 = 251612.9 from (0:inf);
    parameter real heads_ap_12 = 358.1351 from [0:inf);
    parameter real body_an_0 = 198126.8 from (0:inf);
    parameter real heads_an_0 = 358.1351 from [0:inf);
    parameter real body_an_1 = 37353.76 from (0:inf);
    parameter real heads_an_1 = 358.1351 from [0:inf);
    parameter real body_an_2 = 44440.37 from (0:inf);
    parameter real heads_an_2 = 358.1351 from [0:inf);
    parameter real body_an_3 = 52901.36 from (0:inf);
    parameter real heads_an_3 = 358.1351 from [0:inf);
    parameter real body_an_4 = 62937.15 from (0:inf);
    parameter real heads_an_4 = 358.1351 from [0:inf);
    parameter real body_an_5 = 74862.71 from (0:inf);
    parameter real heads_an_5 = 358.1351 from [0:inf);
    parameter real body_an_6 = 89035.93 from (0:inf);
    parameter real heads_an_6 = 358.1351 from [0:inf);
    parameter real body_an_7 = 105900.6 from (0:inf);
    parameter real heads_an_7 = 358.1351 from [0:inf);
    parameter real body_an_8 = 125929.3 from (0:inf);
    parameter real heads_an_8 = 358.1351 from [0:inf);
    parameter real body_an_9 = 149723.1 from (0:inf);
    parameter real heads_an_9 = 358.1351 from [0:inf);
    parameter real body_an_10 = 178026.6 from (0:inf);
    parameter real heads_an_10 = 358.1351 from [0:inf);
    parameter real body_an_11 = 211641.5 from (0:inf);
    parameter real heads_an_11 = 358.1351 from [0:inf);
    parameter real body_an_12 = 251612.9 from (0:inf);
    parameter real heads_an_12 = 358.1351 from [0:inf);
    parameter real finger = 15758.6 from (0:inf);
    parameter real base = 8 from (0:inf);
    parameter real word_0 = -1 from [-1:inf);
    parameter real word_1 = -1 from [-1:inf);
    parameter real word_2 = -1 from [-1:inf);
    parameter real word_3 = -1 from [-1:inf);
    parameter real word_4 = -1 from [-1:inf);
    parameter real word_5 = -1 from [-1:inf);
    parameter real word_6 = -1 from [-1:inf);
    parameter real word_7 = -1 from [-1:inf);
    parameter real word_8 = -1 from [-1:inf);
    parameter real word_9 = -1 from [-1:inf);
    parameter real word_10 = -1 from [-1:inf);
    parameter real word_11 = -1 from [-1:inf);
    parameter real word_12 = -1 from [-1:inf);

    real dt, head, half, code, word, selected, rswitch;
    real r_inp;
    real r_inn;

    analog begin
        dt = $temperature - (head_tnom + `P_CELSIUS0);
        head = 1 + head_tc1 * dt + head_tc2 * dt * dt;
        half = V(vdd, vss) / 2;
        code = 1 * (V(step_0, vss) > half) + 2 * (V(step_1, vss) > half) + 4 * (V(step_2, vss) > half) + 8 * (V(step_3, vss) > half);
        word = 1 * (V(trim_0, vss) > half) + 2 * (V(trim_1, vss) > half) + 4 * (V(trim_2, vss) > half);
        selected = code < 13;
        if (code == 0 && word_0 >= 0)
            word = word_0;
        if (code == 1 && word_1 >= 0)
            word = word_1;
        if (code == 2 && word_2 >= 0)
            word = word_2;
        if (code == 3 && word_3 >= 0)
            word = word_3;
        if (code == 4 && word_4 >= 0)
            word = word_4;
        if (code == 5 && word_5 >= 0)
            word = word_5;
        if (code == 6 && word_6 >= 0)
            word = word_6;
        if (code == 7 && word_7 >= 0)
            word = word_7;
        if (code == 8 && word_8 >= 0)
            word = word_8;
        if (code == 9 && word_9 >= 0)
            word = word_9;
        if (code == 10 && word_10 >= 0)
            word = word_10;
        if (code == 11 && word_11 >= 0)
            word = word_11;
        if (code == 12 && word_12 >= 0)
            word = word_12;
        rswitch = finger / (base + word);

        r_inp = rswitch;
        if (code >= 0)
            r_inp = r_inp + body_ap_0 + heads_ap_0 * head;
        if (code >= 1)
            r_inp = r_inp + body_ap_1 + heads_ap_1 * head;
        if (code >= 2)
            r_inp = r_inp + body_ap_2 + heads_ap_2 * head;
        if (code >= 3)
            r_inp = r_inp + body_ap_3 + heads_ap_3 * head;
        if (code >= 4)
            r_inp = r_inp + body_ap_4 + heads_ap_4 * head;
        if (code >= 5)
            r_inp = r_inp + body_ap_5 + heads_ap_5 * head;
        if (code >= 6)
            r_inp = r_inp + body_ap_6 + heads_ap_6 * head;
        if (code >= 7)
            r_inp = r_inp + body_ap_7 + heads_ap_7 * head;
        if (code >= 8)
            r_inp = r_inp + body_ap_8 + heads_ap_8 * head;
        if (code >= 9)
            r_inp = r_inp + body_ap_9 + heads_ap_9 * head;
        if (code >= 10)
            r_inp = r_inp + body_ap_10 + heads_ap_10 * head;
        if (code >= 11)
            r_inp = r_inp + body_ap_11 + heads_ap_11 * head;
        if (code >= 12)
            r_inp = r_inp + body_ap_12 + heads_ap_12 * head;
        I(inp, outp) <+ selected * V(inp, outp) / r_inp;

        r_inn = rswitch;
        if (code >= 0)
            r_inn = r_inn + body_an_0 + heads_an_0 * head;
        if (code >= 1)
            r_inn = r_inn + body_an_1 + heads_an_1 * head;
        if (code >= 2)
            r_inn = r_inn + body_an_2 + heads_an_2 * head;
        if (code >= 3)
            r_inn = r_inn + body_an_3 + heads_an_3 * head;
        if (code >= 4)
            r_inn = r_inn + body_an_4 + heads_an_4 * head;
        if (code >= 5)
            r_inn = r_inn + body_an_5 + heads_an_5 * head;
        if (code >= 6)
            r_inn = r_inn + body_an_6 + heads_an_6 * head;
        if (code >= 7)
            r_inn = r_inn + body_an_7 + heads_an_7 * head;
        if (code >= 8)
            r_inn = r_inn + body_an_8 + heads_an_8 * head;
        if (code >= 9)
            r_inn = r_inn + body_an_9 + heads_an_9 * head;
        if (code >= 10)
            r_inn = r_inn + body_an_10 + heads_an_10 * head;
        if (code >= 11)
            r_inn = r_inn + body_an_11 + heads_an_11 * head;
        if (code >= 12)
            r_inn = r_inn + body_an_12 + heads_an_12 * head;
        I(inn, outn) <+ selected * V(inn, outn) / r_inn;

    end
endmodule
