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
            capacitance : 0.0024789281;
            rise_capacitance : 0.0024801812;
            fall_capacitance : 0.0024776750;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0022922560, -0.0022830720, -0.0022756160, -0.0022670240, -0.0022507200, -0.0022255680, -0.0021948320");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0030151200, 0.0030312320, 0.0030340000, 0.0030355040, 0.0030350240, 0.0030340320, 0.0030326400");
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
                    values("-0.0025674560, -0.0025609760, -0.0025579360, -0.0025582240, -0.0025577920, -0.0025576640, -0.0025573600");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0025317760, 0.0025492800, 0.0025528960, 0.0025550400, 0.0025556480, 0.0025560160, 0.0025561600");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A & B)";
            max_capacitance : 0.0710511507;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0072029440, 0.0084671968, 0.0119620352, 0.0217442240, 0.0496301440, 0.1292750720, 0.3572256000", \
                        "0.0070059040, 0.0082897248, 0.0118413952, 0.0217114240, 0.0496266240, 0.1292174720, 0.3572352000", \
                        "0.0067976960, 0.0080586368, 0.0116105152, 0.0215603840, 0.0495802240, 0.1292894720, 0.3568096000", \
                        "0.0066667040, 0.0078961408, 0.0113897152, 0.0213091840, 0.0494149440, 0.1292750720, 0.3571632000", \
                        "0.0065894080, 0.0078050208, 0.0112601152, 0.0211019840, 0.0491599040, 0.1291198720, 0.3572400000", \
                        "0.0065382720, 0.0077457408, 0.0111858752, 0.0209879040, 0.0489587840, 0.1288670720, 0.3571184000", \
                        "0.0065153280, 0.0077151968, 0.0111418752, 0.0209224640, 0.0488546240, 0.1286670720, 0.3568784000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("-0.0004790144, -0.0016476128, -0.0050286832, -0.0147559744, -0.0426142048, -0.1223380400, -0.3502939616", \
                        "-0.0005624949, -0.0017094824, -0.0050643792, -0.0147710464, -0.0426203088, -0.1222929696, -0.3503452128", \
                        "-0.0007252693, -0.0018494373, -0.0051582834, -0.0148177584, -0.0426413440, -0.1223368064, -0.3503169264", \
                        "-0.0009086720, -0.0020388160, -0.0053277498, -0.0149255890, -0.0426912397, -0.1223613408, -0.3503695232", \
                        "-0.0010439856, -0.0021956496, -0.0055159680, -0.0151069674, -0.0428039222, -0.1224106014, -0.3503917968", \
                        "-0.0011320304, -0.0022971520, -0.0056479200, -0.0152876896, -0.0429882638, -0.1225241557, -0.3504420859", \
                        "-0.0011767248, -0.0023534352, -0.0057265040, -0.0154051184, -0.0431638960, -0.1227082186, -0.3505547837");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0593650000, 0.0743635000, 0.1157010000, 0.2314100000, 0.5603020000, 1.4998700000, 4.1925200000", \
                        "0.0681664000, 0.0833527000, 0.1253090000, 0.2418570000, 0.5713580000, 1.5112300000, 4.1992300000", \
                        "0.0968911000, 0.1117950000, 0.1537140000, 0.2710620000, 0.6017130000, 1.5426300000, 4.2294700000", \
                        "0.1825810000, 0.1973660000, 0.2384900000, 0.3554010000, 0.6869260000, 1.6294200000, 4.3192900000", \
                        "0.3890170000, 0.4170560000, 0.4775620000, 0.5987780000, 0.9294200000, 1.8728400000, 4.5652100000", \
                        "0.8628240000, 0.9189770000, 1.0374400000, 1.2522400000, 1.6192800000, 2.5610900000, 5.2545200000", \
                        "1.9658200000, 2.0849800000, 2.3292300000, 2.7557900000, 3.4331200000, 4.5086400000, 7.1986800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0307687000, 0.0377708000, 0.0573715000, 0.1128200000, 0.2708540000, 0.7234480000, 2.0200200000", \
                        "0.0382770000, 0.0454071000, 0.0651946000, 0.1208380000, 0.2791570000, 0.7311460000, 2.0251500000", \
                        "0.0596200000, 0.0673536000, 0.0872220000, 0.1431080000, 0.3017210000, 0.7544500000, 2.0474100000", \
                        "0.1007760000, 0.1144170000, 0.1449060000, 0.2062210000, 0.3648830000, 0.8180010000, 2.1129300000", \
                        "0.1703660000, 0.1954000000, 0.2502620000, 0.3556820000, 0.5440300000, 0.9964520000, 2.2920000000", \
                        "0.2729210000, 0.3221580000, 0.4267850000, 0.6197290000, 0.9486080000, 1.5025700000, 2.7952700000", \
                        "0.3566440000, 0.4613700000, 0.6763170000, 1.0526400000, 1.6591700000, 2.6286100000, 4.2224300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0514188000, 0.0704854000, 0.1250950000, 0.2813610000, 0.7284280000, 2.0072600000, 5.6653200000", \
                        "0.0514142000, 0.0704850000, 0.1250970000, 0.2813630000, 0.7284250000, 2.0072500000, 5.6653200000", \
                        "0.0514264000, 0.0704904000, 0.1251000000, 0.2813600000, 0.7284260000, 2.0072500000, 5.6653200000", \
                        "0.0609152000, 0.0760318000, 0.1255790000, 0.2813730000, 0.7284320000, 2.0072600000, 5.6653100000", \
                        "0.1162810000, 0.1318210000, 0.1673090000, 0.2910410000, 0.7284310000, 2.0072600000, 5.6653200000", \
                        "0.2433500000, 0.2693310000, 0.3270540000, 0.4407750000, 0.7688620000, 2.0072700000, 5.6653400000", \
                        "0.5493220000, 0.5916100000, 0.6866980000, 0.8747820000, 1.2161000000, 2.1335600000, 5.6654200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0251569000, 0.0340241000, 0.0593785000, 0.1318110000, 0.3388710000, 0.9310440000, 2.6248800000", \
                        "0.0250614000, 0.0339963000, 0.0593792000, 0.1318170000, 0.3388730000, 0.9310510000, 2.6249300000", \
                        "0.0297919000, 0.0369796000, 0.0598929000, 0.1318180000, 0.3388720000, 0.9310330000, 2.6249200000", \
                        "0.0524261000, 0.0612640000, 0.0822984000, 0.1393440000, 0.3388830000, 0.9310450000, 2.6249100000", \
                        "0.1029900000, 0.1167960000, 0.1482350000, 0.2136210000, 0.3693990000, 0.9310620000, 2.6249300000", \
                        "0.2208700000, 0.2432370000, 0.2932810000, 0.3941790000, 0.5875320000, 1.0263900000, 2.6250100000", \
                        "0.5136890000, 0.5510360000, 0.6317330000, 0.7912690000, 1.0913700000, 1.6487600000, 2.8985300000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0091275040, 0.0103322528, 0.0137621952, 0.0235071040, 0.0513898240, 0.1310030720, 0.3590112000", \
                        "0.0090138080, 0.0102338048, 0.0136874752, 0.0234741440, 0.0513559040, 0.1309278720, 0.3589232000", \
                        "0.0088693280, 0.0100918048, 0.0135625152, 0.0233984640, 0.0513391040, 0.1310222720, 0.3585200000", \
                        "0.0087647040, 0.0099765088, 0.0134316352, 0.0232704640, 0.0512632640, 0.1310510720, 0.3589152000", \
                        "0.0087089600, 0.0099140928, 0.0133509952, 0.0231583040, 0.0511405440, 0.1309918720, 0.3590432000", \
                        "0.0086818240, 0.0098828768, 0.0133124352, 0.0230978240, 0.0510394240, 0.1308750720, 0.3590192000", \
                        "0.0086824640, 0.0098791488, 0.0132999552, 0.0230730240, 0.0509925440, 0.1307774720, 0.3589168000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("-0.0004756880, -0.0016537792, -0.0050455616, -0.0147789648, -0.0426389952, -0.1223640640, -0.3503265328", \
                        "-0.0005467741, -0.0017073517, -0.0050778962, -0.0147946176, -0.0426452624, -0.1223200704, -0.3503743568", \
                        "-0.0006657648, -0.0018105363, -0.0051476086, -0.0148295560, -0.0426643712, -0.1223657376, -0.3503458112", \
                        "-0.0008112944, -0.0019578344, -0.0052773296, -0.0149121246, -0.0427031054, -0.1223849984, -0.3503977200", \
                        "-0.0009181648, -0.0020800560, -0.0054225344, -0.0150513850, -0.0427901670, -0.1224227050, -0.3504153392", \
                        "-0.0009891008, -0.0021603824, -0.0055248432, -0.0151900752, -0.0429313741, -0.1225102986, -0.3504543886", \
                        "-0.0010388400, -0.0022156512, -0.0055921904, -0.0152831040, -0.0430669312, -0.1226520970, -0.3505415702");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0750948000, 0.0894528000, 0.1297250000, 0.2432520000, 0.5658870000, 1.4864600000, 4.1254200000", \
                        "0.0847684000, 0.0992741000, 0.1398270000, 0.2536880000, 0.5766190000, 1.4975900000, 4.1310200000", \
                        "0.1141340000, 0.1286580000, 0.1693880000, 0.2837310000, 0.6073160000, 1.5292200000, 4.1615900000", \
                        "0.2002670000, 0.2146360000, 0.2551410000, 0.3694720000, 0.6936010000, 1.6165700000, 4.2518700000", \
                        "0.4243510000, 0.4467430000, 0.4985470000, 0.6140380000, 0.9377970000, 1.8613400000, 4.4986200000", \
                        "0.9373150000, 0.9810590000, 1.0809200000, 1.2764700000, 1.6294800000, 2.5519700000, 5.1899100000", \
                        "2.1296100000, 2.2197900000, 2.4219400000, 2.8074200000, 3.4532600000, 4.5030200000, 7.1382400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0363381000, 0.0432825000, 0.0628342000, 0.1182870000, 0.2763910000, 0.7290370000, 2.0256500000", \
                        "0.0443603000, 0.0513931000, 0.0710758000, 0.1266510000, 0.2849270000, 0.7368710000, 2.0297700000", \
                        "0.0645917000, 0.0719910000, 0.0919109000, 0.1477380000, 0.3063740000, 0.7593570000, 2.0529600000", \
                        "0.1084040000, 0.1193530000, 0.1453860000, 0.2052910000, 0.3644450000, 0.8178650000, 2.1135100000", \
                        "0.1915230000, 0.2114800000, 0.2564430000, 0.3461750000, 0.5265890000, 0.9815300000, 2.2782600000", \
                        "0.3333060000, 0.3735240000, 0.4611890000, 0.6257550000, 0.9102860000, 1.4382200000, 2.7396000000", \
                        "0.5212010000, 0.6104090000, 0.7975180000, 1.1289300000, 1.6606700000, 2.5072400000, 4.0263500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0630818000, 0.0818782000, 0.1356050000, 0.2892350000, 0.7283720000, 1.9837300000, 5.5736900000", \
                        "0.0630821000, 0.0818798000, 0.1356040000, 0.2892380000, 0.7283690000, 1.9837300000, 5.5736800000", \
                        "0.0630930000, 0.0818837000, 0.1356080000, 0.2892370000, 0.7283650000, 1.9837300000, 5.5736800000", \
                        "0.0669237000, 0.0838490000, 0.1355880000, 0.2892460000, 0.7283680000, 1.9837400000, 5.5736700000", \
                        "0.1157450000, 0.1311280000, 0.1682820000, 0.2963830000, 0.7283830000, 1.9837400000, 5.5737000000", \
                        "0.2361160000, 0.2630330000, 0.3221410000, 0.4366250000, 0.7662140000, 1.9837700000, 5.5736900000", \
                        "0.5179550000, 0.5662010000, 0.6698910000, 0.8641730000, 1.2059500000, 2.1104300000, 5.5737600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0014302400, 0.0040911600, 0.0117027000, 0.0334752000, 0.0957551000, 0.2739050000");
                    values("0.0251592000, 0.0340370000, 0.0593838000, 0.1318120000, 0.3388720000, 0.9310470000, 2.6249300000", \
                        "0.0251913000, 0.0340379000, 0.0593818000, 0.1318150000, 0.3388700000, 0.9310390000, 2.6249100000", \
                        "0.0273616000, 0.0354913000, 0.0596987000, 0.1318260000, 0.3388670000, 0.9310560000, 2.6249300000", \
                        "0.0418661000, 0.0502179000, 0.0723769000, 0.1362650000, 0.3388760000, 0.9310440000, 2.6249000000", \
                        "0.0800072000, 0.0916773000, 0.1192480000, 0.1830740000, 0.3576660000, 0.9310700000, 2.6249600000", \
                        "0.1704070000, 0.1890920000, 0.2315430000, 0.3183070000, 0.5013140000, 0.9909790000, 2.6250100000", \
                        "0.3985650000, 0.4289960000, 0.4968790000, 0.6313730000, 0.8858000000, 1.4070100000, 2.7983400000");
                }
            }
        }
    }
}
