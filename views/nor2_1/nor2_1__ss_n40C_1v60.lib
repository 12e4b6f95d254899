/* nor2_1 at ss_n40C_1v60: written by tcl/char.tcl from ngspice runs on nor2_1.rc.spice (nor2_1); do not edit. */
library ("dulab_nor2_1__ss_n40C_1v60") {
    define(switching_power_split_model,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    /* Every cell and pin here states its own leakage and capacitance: the defaults below apply to none. */
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    /* Resizers may swap cells of one cell_footprint in place (the kit's mode). */
    in_place_swap_mode : "match_footprint";
    /* Output internal power excludes the load's C*V^2/2, which tools add as switching power. */
    switching_power_split_model : "true";
    default_operating_conditions : "ss_n40C_1v60";
    operating_conditions ("ss_n40C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : -40.0000000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_temperature : -40.0000000000;
    nom_voltage : 1.6000000000;
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0000000000;
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("nor2_1") {
        leakage_power () {
            value : 1.806738e-07;
            when : "!A&!B";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "!A&B";
        }
        leakage_power () {
            value : 9.356061e-07;
            when : "A&!B";
        }
        leakage_power () {
            value : 3.949648e-04;
            when : "A&B";
        }
        area : 5.0048000000;
        cell_footprint : "dulab__nor2";
        cell_leakage_power : 1.977599e-04;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0024060687;
            rise_capacitance : 0.0024066687;
            fall_capacitance : 0.0024054688;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0010749520, -0.0011786672, -0.0013100528, -0.0014081168, -0.0014735600, -0.0015211600, -0.0015588736");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0010176000, 0.0011583728, 0.0013013632, 0.0014040560, 0.0014704016, 0.0015187648, 0.0015568592");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0025317906;
            rise_capacitance : 0.0025316875;
            fall_capacitance : 0.0025318937;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0000476029, -0.0000476651, -0.0000477413, -0.0000477106, -0.0000476923, -0.0000477080, -0.0000477034");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0000468653, 0.0000474198, 0.0000477234, 0.0000476110, 0.0000476592, 0.0000476776, 0.0000476826");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A | B)";
            max_capacitance : 0.0245666461;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.0101715200, 0.0111944992, 0.0137443968, 0.0201075968, 0.0361142720, 0.0765435840, 0.1784515200", \
                        "0.0100364960, 0.0110648672, 0.0136378368, 0.0200541568, 0.0361361920, 0.0765903040, 0.1783027200", \
                        "0.0099248960, 0.0109398592, 0.0134975168, 0.0199275968, 0.0360712320, 0.0766418240, 0.1786371200", \
                        "0.0098690240, 0.0108716192, 0.0134043968, 0.0197992768, 0.0359422720, 0.0766277440, 0.1789379200", \
                        "0.0098521440, 0.0108484992, 0.0133666368, 0.0197314368, 0.0358280320, 0.0765447040, 0.1792355200", \
                        "0.0098633760, 0.0108556352, 0.0133656768, 0.0197128768, 0.0357766720, 0.0764531840, 0.1794355200", \
                        "0.0098866240, 0.0108770112, 0.0133826368, 0.0197215168, 0.0357669120, 0.0764088640, 0.1793955200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("-0.0015066912, -0.0024911504, -0.0049858992, -0.0113018688, -0.0273134560, -0.0679682400, -0.1708383552", \
                        "-0.0015512800, -0.0025312848, -0.0050201264, -0.0113356944, -0.0273453824, -0.0679387904, -0.1708544416", \
                        "-0.0016421248, -0.0026138832, -0.0050876112, -0.0113857936, -0.0273860032, -0.0679742016, -0.1708792240", \
                        "-0.0017877584, -0.0027482992, -0.0051996368, -0.0114648112, -0.0274342672, -0.0680018032, -0.1708970944", \
                        "-0.0019478880, -0.0029091184, -0.0053558064, -0.0115955472, -0.0275199792, -0.0680465504, -0.1709180896", \
                        "-0.0020606752, -0.0030291664, -0.0054898416, -0.0117450000, -0.0276575072, -0.0681381200, -0.1709644160", \
                        "-0.0021262000, -0.0031004256, -0.0055724528, -0.0118497024, -0.0277927920, -0.0682775152, -0.1710613600");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.1333420000, 0.1592160000, 0.2235580000, 0.3841500000, 0.7885140000, 1.8113700000, 4.4056100000", \
                        "0.1409310000, 0.1669070000, 0.2317800000, 0.3934240000, 0.7989010000, 1.8227900000, 4.4152000000", \
                        "0.1693090000, 0.1949360000, 0.2594270000, 0.4213810000, 0.8281320000, 1.8535800000, 4.4476900000", \
                        "0.2506520000, 0.2759970000, 0.3398880000, 0.5010310000, 0.9077280000, 1.9345600000, 4.5310200000", \
                        "0.4674270000, 0.4967150000, 0.5631630000, 0.7237940000, 1.1295100000, 2.1558700000, 4.7535400000", \
                        "0.9926290000, 1.0394800000, 1.1392800000, 1.3402100000, 1.7560600000, 2.7822500000, 5.3795400000", \
                        "2.2336600000, 2.3272200000, 2.5166000000, 2.8583300000, 3.4479500000, 4.5465600000, 7.1472200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.0235387000, 0.0273004000, 0.0363786000, 0.0583585000, 0.1126420000, 0.2492340000, 0.5962190000", \
                        "0.0320086000, 0.0357154000, 0.0447587000, 0.0667676000, 0.1212090000, 0.2578940000, 0.6031940000", \
                        "0.0549136000, 0.0593355000, 0.0687442000, 0.0905486000, 0.1450220000, 0.2820010000, 0.6280200000", \
                        "0.0983552000, 0.1061570000, 0.1227770000, 0.1546710000, 0.2124270000, 0.3493230000, 0.6958840000", \
                        "0.1751700000, 0.1896690000, 0.2203320000, 0.2782930000, 0.3777970000, 0.5397850000, 0.8857220000", \
                        "0.2999330000, 0.3286880000, 0.3885760000, 0.4990050000, 0.6828240000, 0.9723330000, 1.4217500000", \
                        "0.4470360000, 0.5090240000, 0.6356830000, 0.8612680000, 1.2200600000, 1.7605500000, 2.5688900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.1093530000, 0.1414880000, 0.2228860000, 0.4289830000, 0.9511420000, 2.2746500000, 5.6298700000", \
                        "0.1093530000, 0.1414880000, 0.2228870000, 0.4289840000, 0.9511400000, 2.2746500000, 5.6298700000", \
                        "0.1093530000, 0.1414930000, 0.2228930000, 0.4289860000, 0.9511430000, 2.2746500000, 5.6298700000", \
                        "0.1095550000, 0.1415380000, 0.2228870000, 0.4289910000, 0.9511470000, 2.2746600000, 5.6298700000", \
                        "0.1335970000, 0.1606620000, 0.2330380000, 0.4295730000, 0.9511550000, 2.2746600000, 5.6298700000", \
                        "0.2206970000, 0.2527750000, 0.3266160000, 0.4965080000, 0.9660150000, 2.2746800000, 5.6298900000", \
                        "0.4518830000, 0.4985830000, 0.5958690000, 0.7921680000, 1.2201200000, 2.3508700000, 5.6299600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.0183273000, 0.0226254000, 0.0334795000, 0.0610531000, 0.1313850000, 0.3104520000, 0.7648170000", \
                        "0.0178223000, 0.0222413000, 0.0332980000, 0.0610022000, 0.1313890000, 0.3104610000, 0.7648620000", \
                        "0.0237814000, 0.0269453000, 0.0358288000, 0.0612008000, 0.1313800000, 0.3104510000, 0.7648650000", \
                        "0.0426741000, 0.0481325000, 0.0595797000, 0.0814673000, 0.1377660000, 0.3104610000, 0.7648790000", \
                        "0.0835653000, 0.0931480000, 0.1127980000, 0.1490210000, 0.2116520000, 0.3424840000, 0.7649240000", \
                        "0.1787420000, 0.1963400000, 0.2312010000, 0.2928520000, 0.3956020000, 0.5652030000, 0.8846570000", \
                        "0.4185380000, 0.4529660000, 0.5175850000, 0.6242590000, 0.7942340000, 1.0695400000, 1.5210300000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.0081270400, 0.0091628352, 0.0117262048, 0.0181032768, 0.0341416320, 0.0745957440, 0.1765635200", \
                        "0.0079362400, 0.0089759072, 0.0115658848, 0.0179967168, 0.0340873920, 0.0745749440, 0.1765107200", \
                        "0.0077820000, 0.0088027232, 0.0113718048, 0.0178163968, 0.0339697920, 0.0745443840, 0.1766035200", \
                        "0.0076833120, 0.0086905472, 0.0112299488, 0.0176328768, 0.0337833920, 0.0744703040, 0.1767667200", \
                        "0.0076152800, 0.0086158432, 0.0111402208, 0.0175115968, 0.0336126720, 0.0743315840, 0.1770195200", \
                        "0.0075673280, 0.0085628832, 0.0110786368, 0.0174328768, 0.0335029120, 0.0741819840, 0.1771635200", \
                        "0.0075435680, 0.0085336032, 0.0110398848, 0.0173821568, 0.0334321920, 0.0740799040, 0.1770675200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("-0.0013590160, -0.0023250000, -0.0047977712, -0.0111029040, -0.0271170816, -0.0676827296, -0.1705363008", \
                        "-0.0014055920, -0.0023485280, -0.0047939936, -0.0110737024, -0.0270693936, -0.0676731744, -0.1705939712", \
                        "-0.0015489568, -0.0024634720, -0.0048598816, -0.0110910416, -0.0270496048, -0.0676179392, -0.1705213040", \
                        "-0.0017713920, -0.0026815792, -0.0050450640, -0.0112062000, -0.0270989104, -0.0676253568, -0.1705023488", \
                        "-0.0019609216, -0.0028971392, -0.0052901008, -0.0114358608, -0.0272490704, -0.0676967648, -0.1705274528", \
                        "-0.0020729392, -0.0030294944, -0.0054652160, -0.0116732688, -0.0274986160, -0.0678685744, -0.1706131952", \
                        "-0.0021250064, -0.0030942144, -0.0055559808, -0.0118131792, -0.0277177680, -0.0681243792, -0.1707994368");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.1169050000, 0.1431000000, 0.2078210000, 0.3686330000, 0.7729270000, 1.7956400000, 4.3895300000", \
                        "0.1219860000, 0.1482620000, 0.2136070000, 0.3757040000, 0.7813260000, 1.8050400000, 4.3969200000", \
                        "0.1468490000, 0.1726730000, 0.2375070000, 0.3999420000, 0.8070750000, 1.8324800000, 4.4262000000", \
                        "0.2262380000, 0.2516810000, 0.3157470000, 0.4771390000, 0.8841350000, 1.9111000000, 4.5071400000", \
                        "0.4451170000, 0.4773260000, 0.5447820000, 0.7048700000, 1.1103600000, 2.1367100000, 4.7343100000", \
                        "0.9417010000, 1.0013100000, 1.1226700000, 1.3449100000, 1.7582400000, 2.7820500000, 5.3784000000", \
                        "2.0734100000, 2.1912500000, 2.4250600000, 2.8374200000, 3.5091700000, 4.6136800000, 7.2042100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.0209772000, 0.0244203000, 0.0329574000, 0.0542788000, 0.1079990000, 0.2441530000, 0.5906280000", \
                        "0.0293622000, 0.0328762000, 0.0415108000, 0.0629552000, 0.1168620000, 0.2530790000, 0.5979100000", \
                        "0.0500301000, 0.0550353000, 0.0652920000, 0.0868512000, 0.1408910000, 0.2774470000, 0.6229680000", \
                        "0.0870226000, 0.0962939000, 0.1150980000, 0.1492970000, 0.2083050000, 0.3448440000, 0.6909420000", \
                        "0.1506500000, 0.1683430000, 0.2038020000, 0.2670360000, 0.3707380000, 0.5352630000, 0.8807710000", \
                        "0.2464050000, 0.2827140000, 0.3535440000, 0.4754560000, 0.6683490000, 0.9637400000, 1.4164300000", \
                        "0.3234100000, 0.4045220000, 0.5583300000, 0.8111960000, 1.1901100000, 1.7431300000, 2.5586900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.1093500000, 0.1414840000, 0.2228850000, 0.4289820000, 0.9511410000, 2.2746500000, 5.6298700000", \
                        "0.1093450000, 0.1414870000, 0.2228870000, 0.4289830000, 0.9511420000, 2.2746500000, 5.6298600000", \
                        "0.1093300000, 0.1414850000, 0.2228930000, 0.4289860000, 0.9511410000, 2.2746500000, 5.6298700000", \
                        "0.1097330000, 0.1409550000, 0.2228640000, 0.4289930000, 0.9511480000, 2.2746600000, 5.6298700000", \
                        "0.1558850000, 0.1777900000, 0.2410550000, 0.4298900000, 0.9511560000, 2.2746600000, 5.6298700000", \
                        "0.2957850000, 0.3286680000, 0.3985370000, 0.5403620000, 0.9724020000, 2.2746800000, 5.6298900000", \
                        "0.6213600000, 0.6734110000, 0.7825770000, 0.9921320000, 1.3754700000, 2.3851700000, 5.6299300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.0145999000, 0.0189494000, 0.0299363000, 0.0578027000, 0.1284500000, 0.3075310000, 0.7616200000", \
                        "0.0147237000, 0.0189174000, 0.0299308000, 0.0577959000, 0.1284410000, 0.3075580000, 0.7615840000", \
                        "0.0225018000, 0.0257906000, 0.0339618000, 0.0585454000, 0.1284380000, 0.3075530000, 0.7615730000", \
                        "0.0432241000, 0.0485098000, 0.0597160000, 0.0814520000, 0.1360360000, 0.3075680000, 0.7616270000", \
                        "0.0901151000, 0.0987710000, 0.1168410000, 0.1512550000, 0.2125330000, 0.3412580000, 0.7616490000", \
                        "0.2034130000, 0.2174800000, 0.2466640000, 0.3019580000, 0.3998500000, 0.5665720000, 0.8835670000", \
                        "0.4935910000, 0.5174530000, 0.5648360000, 0.6524910000, 0.8079230000, 1.0748700000, 1.5225700000");
                }
            }
        }
    }
}
