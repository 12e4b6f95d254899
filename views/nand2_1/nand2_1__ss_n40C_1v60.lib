/* nand2_1 at ss_n40C_1v60: written by tcl/char.tcl from ngspice runs on nand2_1.rc.spice (nand2_1); do not edit. */
library ("dulab_nand2_1__ss_n40C_1v60") {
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
    cell ("nand2_1") {
        leakage_power () {
            value : 7.646416e-09;
            when : "!A&!B";
        }
        leakage_power () {
            value : 9.035800e-08;
            when : "!A&B";
        }
        leakage_power () {
            value : 6.638488e-08;
            when : "A&!B";
        }
        leakage_power () {
            value : 7.899184e-04;
            when : "A&B";
        }
        area : 3.7536000000;
        cell_footprint : "dulab__nand2";
        cell_leakage_power : 1.975207e-04;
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
            capacitance : 0.0024789313;
            rise_capacitance : 0.0024801875;
            fall_capacitance : 0.0024776750;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0016012640, -0.0015838992, -0.0015748272, -0.0015640464, -0.0015468944, -0.0015211728, -0.0014902480");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0023037760, 0.0023231840, 0.0023288480, 0.0023303680, 0.0023300000, 0.0023288960, 0.0023276000");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023884750;
            rise_capacitance : 0.0023991437;
            fall_capacitance : 0.0023778062;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0018701920, -0.0018536000, -0.0018475360, -0.0018460160, -0.0018449760, -0.0018445280, -0.0018440480");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0018117280, 0.0018324000, 0.0018385280, 0.0018410400, 0.0018417760, 0.0018421280, 0.0018422720");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A & B)";
            max_capacitance : 0.0527444569;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0080531040, 0.0093163328, 0.0128076352, 0.0225829440, 0.0504509440, 0.1301150720, 0.3581248000", \
                        "0.0078602240, 0.0091441568, 0.0126951552, 0.0225635840, 0.0504770240, 0.1300686720, 0.3581216000", \
                        "0.0076549440, 0.0089153408, 0.0124671552, 0.0224157440, 0.0504338240, 0.1301454720, 0.3576960000", \
                        "0.0075243040, 0.0087538368, 0.0122473152, 0.0221666240, 0.0502714240, 0.1301310720, 0.3580256000", \
                        "0.0074477920, 0.0086632128, 0.0121181952, 0.0219600640, 0.0500175040, 0.1299774720, 0.3580960000", \
                        "0.0073965120, 0.0086039808, 0.0120441152, 0.0218456640, 0.0498170240, 0.1297246720, 0.3579760000", \
                        "0.0073735360, 0.0085734368, 0.0120002752, 0.0217808640, 0.0497127040, 0.1295262720, 0.3577360000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("-0.0013479424, -0.0025201952, -0.0059097680, -0.0156649664, -0.0435548720, -0.1233180864, -0.3512830608", \
                        "-0.0014249376, -0.0025730704, -0.0059302000, -0.0156421456, -0.0435007344, -0.1232000720, -0.3512893120", \
                        "-0.0015855872, -0.0027102464, -0.0060199232, -0.0156811088, -0.0435083232, -0.1232098912, -0.3511887632", \
                        "-0.0017687584, -0.0028989664, -0.0061881952, -0.0157863888, -0.0435531360, -0.1232247296, -0.3512349840", \
                        "-0.0019032304, -0.0030554208, -0.0063756448, -0.0159667744, -0.0436639008, -0.1232712752, -0.3512526704", \
                        "-0.0019912256, -0.0031564320, -0.0065071392, -0.0161469136, -0.0438474864, -0.1233835200, -0.3513015600", \
                        "-0.0020354288, -0.0032121696, -0.0065852672, -0.0162641312, -0.0440227200, -0.1235671072, -0.3514136624");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0593648000, 0.0743635000, 0.1157010000, 0.2314120000, 0.5603020000, 1.4998700000, 4.1925200000", \
                        "0.0681664000, 0.0833527000, 0.1253090000, 0.2418600000, 0.5713580000, 1.5112300000, 4.1992300000", \
                        "0.0968911000, 0.1117950000, 0.1537140000, 0.2710640000, 0.6017130000, 1.5426300000, 4.2294700000", \
                        "0.1825810000, 0.1973660000, 0.2384900000, 0.3554010000, 0.6869290000, 1.6294200000, 4.3192900000", \
                        "0.3890170000, 0.4170560000, 0.4775620000, 0.5987780000, 0.9294240000, 1.8728400000, 4.5652100000", \
                        "0.8628240000, 0.9189770000, 1.0374400000, 1.2522400000, 1.6192800000, 2.5611000000, 5.2545300000", \
                        "1.9658200000, 2.0849800000, 2.3292300000, 2.7557900000, 3.4330900000, 4.5086100000, 7.1986600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0307687000, 0.0377708000, 0.0573698000, 0.1128200000, 0.2708540000, 0.7234470000, 2.0200200000", \
                        "0.0382770000, 0.0454070000, 0.0651946000, 0.1208380000, 0.2791570000, 0.7311460000, 2.0251500000", \
                        "0.0596200000, 0.0673536000, 0.0872221000, 0.1431080000, 0.3017210000, 0.7544500000, 2.0474100000", \
                        "0.1007760000, 0.1144170000, 0.1449060000, 0.2062210000, 0.3648830000, 0.8180010000, 2.1129300000", \
                        "0.1703660000, 0.1954000000, 0.2502610000, 0.3556820000, 0.5440300000, 0.9964520000, 2.2920000000", \
                        "0.2729210000, 0.3221580000, 0.4267840000, 0.6197290000, 0.9486070000, 1.5025700000, 2.7952700000", \
                        "0.3566440000, 0.4613700000, 0.6763170000, 1.0526400000, 1.6591700000, 2.6286100000, 4.2224300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0514188000, 0.0704854000, 0.1250950000, 0.2813690000, 0.7284310000, 2.0072600000, 5.6653300000", \
                        "0.0514142000, 0.0704850000, 0.1250970000, 0.2813720000, 0.7284290000, 2.0072500000, 5.6653300000", \
                        "0.0514264000, 0.0704904000, 0.1251000000, 0.2813690000, 0.7284310000, 2.0072600000, 5.6653300000", \
                        "0.0609152000, 0.0760318000, 0.1255790000, 0.2813770000, 0.7284400000, 2.0072600000, 5.6653200000", \
                        "0.1162810000, 0.1318210000, 0.1673090000, 0.2910410000, 0.7284420000, 2.0072700000, 5.6653300000", \
                        "0.2433500000, 0.2693310000, 0.3270540000, 0.4407750000, 0.7688620000, 2.0072900000, 5.6653700000", \
                        "0.5493220000, 0.5916100000, 0.6866980000, 0.8747820000, 1.2161400000, 2.1336000000, 5.6654600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0251569000, 0.0340241000, 0.0593784000, 0.1318110000, 0.3388710000, 0.9310440000, 2.6248800000", \
                        "0.0250614000, 0.0339964000, 0.0593792000, 0.1318170000, 0.3388730000, 0.9310510000, 2.6249300000", \
                        "0.0297919000, 0.0369796000, 0.0598929000, 0.1318180000, 0.3388720000, 0.9310330000, 2.6249200000", \
                        "0.0524261000, 0.0612640000, 0.0822984000, 0.1393440000, 0.3388830000, 0.9310450000, 2.6249100000", \
                        "0.1029900000, 0.1167960000, 0.1482350000, 0.2136210000, 0.3693990000, 0.9310620000, 2.6249300000", \
                        "0.2208700000, 0.2432380000, 0.2932820000, 0.3941800000, 0.5875330000, 1.0263900000, 2.6250100000", \
                        "0.5136890000, 0.5510360000, 0.6317330000, 0.7912690000, 1.0913700000, 1.6487600000, 2.8985300000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0099690240, 0.0111733728, 0.0146002752, 0.0243410240, 0.0522072640, 0.1318542720, 0.3599248000", \
                        "0.0098595520, 0.0110794368, 0.0145324352, 0.0243189440, 0.0522010240, 0.1317790720, 0.3598192000", \
                        "0.0097176320, 0.0109397088, 0.0144103552, 0.0242456640, 0.0521853440, 0.1318734720, 0.3594032000", \
                        "0.0096139520, 0.0108254368, 0.0142804352, 0.0241194240, 0.0521120640, 0.1319006720, 0.3597728000", \
                        "0.0095585120, 0.0107631008, 0.0142001152, 0.0240077440, 0.0519899840, 0.1318414720, 0.3598928000", \
                        "0.0095312320, 0.0107323168, 0.0141618752, 0.0239467840, 0.0518888640, 0.1317246720, 0.3598704000", \
                        "0.0095316480, 0.0107286528, 0.0141492352, 0.0239226240, 0.0518418240, 0.1316270720, 0.3597664000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("-0.0013428848, -0.0025233808, -0.0059210784, -0.0156783504, -0.0435690000, -0.1233321136, -0.3512909104", \
                        "-0.0013990160, -0.0025616576, -0.0059349008, -0.0156566848, -0.0435181376, -0.1232115680, -0.3513004448", \
                        "-0.0015184720, -0.0026631920, -0.0060008560, -0.0156843264, -0.0435223968, -0.1232275408, -0.3512056576", \
                        "-0.0016624960, -0.0028091344, -0.0061289728, -0.0157641952, -0.0435560976, -0.1232388912, -0.3512529808", \
                        "-0.0017690688, -0.0029308400, -0.0062730736, -0.0159022672, -0.0436412656, -0.1232743712, -0.3512671616", \
                        "-0.0018399808, -0.0030102144, -0.0063753744, -0.0160405488, -0.0437818992, -0.1233608224, -0.3513050032", \
                        "-0.0018887968, -0.0030659968, -0.0064422800, -0.0161334672, -0.0439170144, -0.1235023152, -0.3513917472");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0750948000, 0.0894527000, 0.1297250000, 0.2432520000, 0.5658890000, 1.4864700000, 4.1254200000", \
                        "0.0847684000, 0.0992741000, 0.1398270000, 0.2536880000, 0.5766210000, 1.4976000000, 4.1310300000", \
                        "0.1141340000, 0.1286580000, 0.1693880000, 0.2837310000, 0.6073160000, 1.5292300000, 4.1615900000", \
                        "0.2002680000, 0.2146360000, 0.2551410000, 0.3694720000, 0.6936010000, 1.6165700000, 4.2518700000", \
                        "0.4243510000, 0.4467440000, 0.4985440000, 0.6140340000, 0.9377980000, 1.8613400000, 4.4986200000", \
                        "0.9373150000, 0.9810590000, 1.0809200000, 1.2764600000, 1.6294700000, 2.5519600000, 5.1899100000", \
                        "2.1296100000, 2.2197900000, 2.4219400000, 2.8074200000, 3.4532400000, 4.5030100000, 7.1382000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0363381000, 0.0432825000, 0.0628321000, 0.1182870000, 0.2763900000, 0.7290360000, 2.0256500000", \
                        "0.0443626000, 0.0513953000, 0.0710766000, 0.1266510000, 0.2849260000, 0.7368710000, 2.0297700000", \
                        "0.0645918000, 0.0719910000, 0.0919112000, 0.1477390000, 0.3063740000, 0.7593570000, 2.0529600000", \
                        "0.1084040000, 0.1193530000, 0.1453860000, 0.2052910000, 0.3644450000, 0.8178650000, 2.1135000000", \
                        "0.1915230000, 0.2114800000, 0.2564430000, 0.3461740000, 0.5265890000, 0.9815300000, 2.2782600000", \
                        "0.3333070000, 0.3735250000, 0.4611890000, 0.6257550000, 0.9102860000, 1.4382200000, 2.7396000000", \
                        "0.5212030000, 0.6104100000, 0.7975190000, 1.1289300000, 1.6606700000, 2.5072400000, 4.0263500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0630818000, 0.0818782000, 0.1356050000, 0.2892350000, 0.7283750000, 1.9837400000, 5.5736900000", \
                        "0.0630821000, 0.0818798000, 0.1356040000, 0.2892380000, 0.7283720000, 1.9837400000, 5.5736800000", \
                        "0.0630930000, 0.0818837000, 0.1356080000, 0.2892370000, 0.7283650000, 1.9837400000, 5.5736800000", \
                        "0.0669251000, 0.0838490000, 0.1355880000, 0.2892460000, 0.7283680000, 1.9837400000, 5.5736700000", \
                        "0.1157450000, 0.1311280000, 0.1682850000, 0.2963840000, 0.7283830000, 1.9837400000, 5.5737000000", \
                        "0.2361160000, 0.2630330000, 0.3221410000, 0.4366300000, 0.7662160000, 1.9837700000, 5.5736900000", \
                        "0.5179550000, 0.5662010000, 0.6698910000, 0.8641730000, 1.2059700000, 2.1104300000, 5.5737700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0251592000, 0.0340370000, 0.0593838000, 0.1318120000, 0.3388720000, 0.9310470000, 2.6249300000", \
                        "0.0251912000, 0.0340380000, 0.0593818000, 0.1318150000, 0.3388700000, 0.9310390000, 2.6249100000", \
                        "0.0273616000, 0.0354911000, 0.0596987000, 0.1318260000, 0.3388670000, 0.9310560000, 2.6249300000", \
                        "0.0418661000, 0.0502179000, 0.0723769000, 0.1362650000, 0.3388760000, 0.9310440000, 2.6249000000", \
                        "0.0800071000, 0.0916774000, 0.1192490000, 0.1830740000, 0.3576660000, 0.9310700000, 2.6249600000", \
                        "0.1704060000, 0.1890920000, 0.2315430000, 0.3183070000, 0.5013150000, 0.9909790000, 2.6250100000", \
                        "0.3985630000, 0.4289940000, 0.4968780000, 0.6313720000, 0.8858000000, 1.4070100000, 2.7983400000");
                }
            }
        }
    }
}
