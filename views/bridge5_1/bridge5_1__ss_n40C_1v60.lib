/* bridge5_1 at ss_n40C_1v60: written by tcl/char.tcl from ngspice runs on bridge5_1.rc.spice (bridge5_1); do not edit. */
library ("dulab_bridge5_1__ss_n40C_1v60") {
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
    cell ("bridge5_1") {
        leakage_power () {
            value : 1.553602e-08;
            when : "!A&!B&!C&!D&!E";
        }
        leakage_power () {
            value : 1.020006e-07;
            when : "!A&!B&!C&!D&E";
        }
        leakage_power () {
            value : 7.698525e-08;
            when : "!A&!B&!C&D&!E";
        }
        leakage_power () {
            value : 1.579835e-03;
            when : "!A&!B&!C&D&E";
        }
        leakage_power () {
            value : 1.557867e-08;
            when : "!A&!B&C&!D&!E";
        }
        leakage_power () {
            value : 1.806819e-07;
            when : "!A&!B&C&!D&E";
        }
        leakage_power () {
            value : 1.326120e-07;
            when : "!A&!B&C&D&!E";
        }
        leakage_power () {
            value : 1.579835e-03;
            when : "!A&!B&C&D&E";
        }
        leakage_power () {
            value : 1.021618e-07;
            when : "!A&B&!C&!D&!E";
        }
        leakage_power () {
            value : 1.806819e-07;
            when : "!A&B&!C&!D&E";
        }
        leakage_power () {
            value : 2.162985e-07;
            when : "!A&B&!C&D&!E";
        }
        leakage_power () {
            value : 1.579824e-03;
            when : "!A&B&!C&D&E";
        }
        leakage_power () {
            value : 1.806819e-07;
            when : "!A&B&C&!D&!E";
        }
        leakage_power () {
            value : 1.806819e-07;
            when : "!A&B&C&!D&E";
        }
        leakage_power () {
            value : 7.924112e-04;
            when : "!A&B&C&D&!E";
        }
        leakage_power () {
            value : 1.579845e-03;
            when : "!A&B&C&D&E";
        }
        leakage_power () {
            value : 7.612477e-08;
            when : "A&!B&!C&!D&!E";
        }
        leakage_power () {
            value : 2.153993e-07;
            when : "A&!B&!C&!D&E";
        }
        leakage_power () {
            value : 1.371662e-07;
            when : "A&!B&!C&D&!E";
        }
        leakage_power () {
            value : 1.579836e-03;
            when : "A&!B&!C&D&E";
        }
        leakage_power () {
            value : 1.320389e-07;
            when : "A&!B&C&!D&!E";
        }
        leakage_power () {
            value : 7.924128e-04;
            when : "A&!B&C&!D&E";
        }
        leakage_power () {
            value : 1.361251e-07;
            when : "A&!B&C&D&!E";
        }
        leakage_power () {
            value : 1.579842e-03;
            when : "A&!B&C&D&E";
        }
        leakage_power () {
            value : 2.015519e-06;
            when : "A&B&!C&!D&!E";
        }
        leakage_power () {
            value : 7.924768e-04;
            when : "A&B&!C&!D&E";
        }
        leakage_power () {
            value : 7.924736e-04;
            when : "A&B&!C&D&!E";
        }
        leakage_power () {
            value : 1.579840e-03;
            when : "A&B&!C&D&E";
        }
        leakage_power () {
            value : 4.980159e-06;
            when : "A&B&C&!D&!E";
        }
        leakage_power () {
            value : 7.924176e-04;
            when : "A&B&C&!D&E";
        }
        leakage_power () {
            value : 7.924112e-04;
            when : "A&B&C&D&!E";
        }
        leakage_power () {
            value : 1.579842e-03;
            when : "A&B&C&D&E";
        }
        area : 12.5120000000;
        cell_footprint : "dulab__bridge5";
        cell_leakage_power : 5.438243e-04;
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
            capacitance : 0.0023849844;
            rise_capacitance : 0.0023909500;
            fall_capacitance : 0.0023790187;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0002379008, -0.0002220672, -0.0002046448, -0.0001764224, -0.0001249699, -0.0000500590, 0.0000378554");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0029038080, 0.0029226400, 0.0029247200, 0.0029244800, 0.0029210560, 0.0029175200, 0.0029148160");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0022049000;
            rise_capacitance : 0.0022185562;
            fall_capacitance : 0.0021912437;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024358400, -0.0024240320, -0.0024197600, -0.0024186080, -0.0024181600, -0.0024179680, -0.0024176320");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0023900960, 0.0024092160, 0.0024132160, 0.0024155680, 0.0024163040, 0.0024168160, 0.0024171680");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0037484937;
            rise_capacitance : 0.0037757063;
            fall_capacitance : 0.0037212812;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0049038240, -0.0049046400, -0.0049047040, -0.0049074240, -0.0049075520, -0.0049071360, -0.0049072640");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0048957760, 0.0049046400, 0.0049051680, 0.0049057920, 0.0049062080, 0.0049057440, 0.0049052800");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0035627375;
            rise_capacitance : 0.0035696812;
            fall_capacitance : 0.0035557938;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0030996640, -0.0030907360, -0.0030797120, -0.0030605440, -0.0030199040, -0.0029590880, -0.0028873600");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0052816320, 0.0052937760, 0.0052937120, 0.0052936800, 0.0052916480, 0.0052892480, 0.0052870080");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("E") {
            direction : "input";
            capacitance : 0.0036661750;
            rise_capacitance : 0.0036775937;
            fall_capacitance : 0.0036547563;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0047596640, -0.0047614560, -0.0047613440, -0.0047635360, -0.0047631200, -0.0047632960, -0.0047636480");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0047577280, 0.0047620800, 0.0047620320, 0.0047623200, 0.0047622240, 0.0047620800, 0.0047625120");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A & B) | (A & C & E) | (D & E) | (B & C & D))";
            max_capacitance : 0.0161461395;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0186857600, 0.0195410688, 0.0215386240, 0.0261238656, 0.0364152320, 0.0667612800, 0.1321971200", \
                        "0.0186918400, 0.0195597888, 0.0215861440, 0.0262382656, 0.0366753920, 0.0668510400, 0.1323987200", \
                        "0.0186731200, 0.0195556288, 0.0216218240, 0.0263889856, 0.0371032320, 0.0669083200, 0.1324883200", \
                        "0.0187310400, 0.0196213888, 0.0217215040, 0.0266334656, 0.0378565120, 0.0625235200, 0.1326563200", \
                        "0.0188886400, 0.0197761088, 0.0218776640, 0.0268475456, 0.0385341120, 0.0652268800, 0.1230147200", \
                        "0.0191348800, 0.0200162688, 0.0221063040, 0.0270552256, 0.0387715520, 0.0664734400, 0.1304355200", \
                        "0.0194163200, 0.0202956288, 0.0223792640, 0.0273153856, 0.0390038720, 0.0666889600, 0.1322531200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0039783360, 0.0031068928, 0.0010404640, -0.0038622304, -0.0154872640, -0.0430753760, -0.1084719680", \
                        "0.0039506720, 0.0030803488, 0.0010162240, -0.0038797504, -0.0154968160, -0.0430601760, -0.1084292320", \
                        "0.0038970240, 0.0030274688, 0.0009660640, -0.0039265024, -0.0155407680, -0.0431053760, -0.1084978720", \
                        "0.0038248960, 0.0029588288, 0.0009031040, -0.0039805184, -0.0155846720, -0.0431427360, -0.1085343520", \
                        "0.0037395040, 0.0028748768, 0.0008232000, -0.0040501664, -0.0156371040, -0.0431772000, -0.1085579360", \
                        "0.0036854720, 0.0028176448, 0.0007604480, -0.0041197184, -0.0157059200, -0.0432300960, -0.1085891520", \
                        "0.0037027840, 0.0028314528, 0.0007660320, -0.0041305504, -0.0157435040, -0.0432898400, -0.1086444640");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.4518630000, 0.4893090000, 0.5770980000, 0.7823490000, 1.2634700000, 2.4013400000, 5.0769800000", \
                        "0.4605030000, 0.4982030000, 0.5865560000, 0.7928200000, 1.2751400000, 2.4133000000, 5.0878200000", \
                        "0.4860140000, 0.5237680000, 0.6124130000, 0.8196010000, 1.3036000000, 2.4442700000, 5.1195800000", \
                        "0.5651830000, 0.6026220000, 0.6907050000, 0.8974650000, 1.3821000000, 2.5197400000, 5.2044100000", \
                        "0.7832500000, 0.8203420000, 0.9076650000, 1.1128900000, 1.5955900000, 2.7326800000, 5.4147500000", \
                        "1.3606700000, 1.4000400000, 1.4902500000, 1.6948100000, 2.1755600000, 3.3094500000, 5.9892000000", \
                        "2.7929000000, 2.8462400000, 2.9657700000, 3.2242100000, 3.7660300000, 4.9139100000, 7.5911400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0877274000, 0.0938803000, 0.1105210000, 0.1539770000, 0.2541090000, 0.4873010000, 1.0362300000", \
                        "0.0956638000, 0.1018240000, 0.1178580000, 0.1613470000, 0.2615670000, 0.4949040000, 1.0434400000", \
                        "0.1181740000, 0.1243320000, 0.1392580000, 0.1827580000, 0.2830420000, 0.5165670000, 1.0657300000", \
                        "0.1838000000, 0.1894550000, 0.2027230000, 0.2435220000, 0.3436650000, 0.5772660000, 1.1267300000", \
                        "0.3298450000, 0.3391140000, 0.3595750000, 0.4065020000, 0.5164160000, 0.7483440000, 1.2975500000", \
                        "0.5862710000, 0.6023810000, 0.6379690000, 0.7120000000, 0.8904600000, 1.2143300000, 1.7809900000", \
                        "1.0041700000, 1.0339800000, 1.0999900000, 1.2366600000, 1.5224200000, 2.0909400000, 2.9971300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.4020790000, 0.4497160000, 0.5624170000, 0.8282830000, 1.4521900000, 2.9195900000, 6.3364800000", \
                        "0.4022350000, 0.4498770000, 0.5625910000, 0.8284600000, 1.4523600000, 2.9196800000, 6.3365500000", \
                        "0.4026250000, 0.4502950000, 0.5630270000, 0.8289170000, 1.4528100000, 2.9199300000, 6.3367400000", \
                        "0.4034790000, 0.4511740000, 0.5639730000, 0.8300050000, 1.4539400000, 2.9153100000, 6.3372400000", \
                        "0.4048730000, 0.4525970000, 0.5655500000, 0.8319180000, 1.4562400000, 2.9173300000, 6.3312100000", \
                        "0.4448520000, 0.4887830000, 0.5940690000, 0.8478470000, 1.4602000000, 2.9211200000, 6.3348100000", \
                        "0.7130480000, 0.7363030000, 0.7965810000, 1.0410600000, 1.5948900000, 2.9631300000, 6.3413000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0916760000, 0.0984993000, 0.1175700000, 0.1718450000, 0.2995730000, 0.6014190000, 1.3164400000", \
                        "0.0910925000, 0.0979740000, 0.1175130000, 0.1718180000, 0.2995660000, 0.6014230000, 1.3164500000", \
                        "0.0878132000, 0.0949771000, 0.1170320000, 0.1716320000, 0.2995300000, 0.6014160000, 1.3164600000", \
                        "0.0960341000, 0.1017680000, 0.1182080000, 0.1702140000, 0.2988830000, 0.6014080000, 1.3164500000", \
                        "0.1548790000, 0.1616910000, 0.1769020000, 0.2221230000, 0.3255290000, 0.6030980000, 1.3164800000", \
                        "0.2830120000, 0.2943100000, 0.3192670000, 0.3863480000, 0.5183280000, 0.7590930000, 1.3560200000", \
                        "0.5634270000, 0.5839400000, 0.6283510000, 0.7462800000, 0.9590340000, 1.3110300000, 1.9124600000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0189291200, 0.0197722688, 0.0217479040, 0.0263008256, 0.0365397120, 0.0669456000, 0.1324067200", \
                        "0.0189171200, 0.0197716288, 0.0217709440, 0.0263800256, 0.0367520320, 0.0669852800, 0.1324883200", \
                        "0.0189552000, 0.0198257088, 0.0218643840, 0.0265805056, 0.0372118720, 0.0670484800, 0.1325827200", \
                        "0.0191011200, 0.0199841088, 0.0220664640, 0.0269373056, 0.0380776320, 0.0625926400, 0.1328051200", \
                        "0.0193187200, 0.0202036288, 0.0222983040, 0.0272525056, 0.0388973120, 0.0654812800, 0.1229955200", \
                        "0.0196011200, 0.0204829888, 0.0225688640, 0.0275113856, 0.0392147520, 0.0668819200, 0.1307171200", \
                        "0.0199036800, 0.0207836288, 0.0228672640, 0.0277998656, 0.0394832320, 0.0671568000, 0.1326931200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0038502880, 0.0029780128, 0.0009093600, -0.0039941664, -0.0156240320, -0.0432155200, -0.1086163840", \
                        "0.0038225920, 0.0029514528, 0.0008860480, -0.0040122784, -0.0156329600, -0.0432023680, -0.1085792960", \
                        "0.0037759680, 0.0029049088, 0.0008407520, -0.0040559104, -0.0156752320, -0.0432444480, -0.1086417280", \
                        "0.0037288800, 0.0028597408, 0.0007983200, -0.0040941184, -0.0157093760, -0.0432785600, -0.1086799040", \
                        "0.0036832960, 0.0028152608, 0.0007567680, -0.0041297024, -0.0157360960, -0.0432975040, -0.1086958080", \
                        "0.0036652800, 0.0027958848, 0.0007329600, -0.0041582784, -0.0157649600, -0.0433184480, -0.1087076800", \
                        "0.0036960640, 0.0028239328, 0.0007557440, -0.0041465024, -0.0157709600, -0.0433398400, -0.1087280800");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.4628210000, 0.5001820000, 0.5879680000, 0.7937190000, 1.2765400000, 2.4170900000, 5.1026300000", \
                        "0.4705950000, 0.5081330000, 0.5962280000, 0.8024230000, 1.2856600000, 2.4269500000, 5.1087900000", \
                        "0.4980610000, 0.5356960000, 0.6240520000, 0.8308100000, 1.3148800000, 2.4579000000, 5.1407100000", \
                        "0.5801050000, 0.6175930000, 0.7057140000, 0.9123220000, 1.3967800000, 2.5356700000, 5.2269100000", \
                        "0.7999660000, 0.8372720000, 0.9249980000, 1.1308500000, 1.6143300000, 2.7530100000, 5.4404800000", \
                        "1.3794000000, 1.4186700000, 1.5086800000, 1.7141600000, 2.1966000000, 3.3335100000, 6.0197200000", \
                        "2.8929100000, 2.9341000000, 3.0257700000, 3.2479000000, 3.7885500000, 4.9388500000, 7.6239900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.1255430000, 0.1340330000, 0.1536580000, 0.1986810000, 0.3023510000, 0.5440930000, 1.1133500000", \
                        "0.1340830000, 0.1425820000, 0.1622270000, 0.2072840000, 0.3110310000, 0.5528060000, 1.1213800000", \
                        "0.1559710000, 0.1644790000, 0.1841420000, 0.2292350000, 0.3330600000, 0.5750960000, 1.1445000000", \
                        "0.2094590000, 0.2179630000, 0.2376380000, 0.2827870000, 0.3867010000, 0.6288310000, 1.1986000000", \
                        "0.3457230000, 0.3535820000, 0.3710720000, 0.4149940000, 0.5234730000, 0.7660320000, 1.3360000000", \
                        "0.6255480000, 0.6389210000, 0.6684820000, 0.7303710000, 0.8508740000, 1.1279300000, 1.7128900000", \
                        "1.1276700000, 1.1529000000, 1.2088000000, 1.3252200000, 1.5476900000, 1.9359400000, 2.6781200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.4160150000, 0.4638490000, 0.5769600000, 0.8437910000, 1.4699500000, 2.9420100000, 6.3679000000", \
                        "0.4161780000, 0.4640230000, 0.5771320000, 0.8439610000, 1.4701100000, 2.9421000000, 6.3679600000", \
                        "0.4165920000, 0.4644380000, 0.5775800000, 0.8444240000, 1.4705700000, 2.9423400000, 6.3681400000", \
                        "0.4174720000, 0.4653390000, 0.5785450000, 0.8455300000, 1.4716800000, 2.9375600000, 6.3686400000", \
                        "0.4188540000, 0.4667680000, 0.5801410000, 0.8474740000, 1.4740300000, 2.9397000000, 6.3626700000", \
                        "0.4559230000, 0.5002550000, 0.6064320000, 0.8620890000, 1.4778800000, 2.9435700000, 6.3663100000", \
                        "0.7242050000, 0.7523010000, 0.8177750000, 1.0507000000, 1.6084900000, 2.9841000000, 6.3725300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0921252000, 0.0993041000, 0.1229180000, 0.1785950000, 0.3104690000, 0.6234270000, 1.3652600000", \
                        "0.0920680000, 0.0993105000, 0.1229260000, 0.1786040000, 0.3104680000, 0.6234270000, 1.3652700000", \
                        "0.0913268000, 0.0992779000, 0.1229090000, 0.1785930000, 0.3104720000, 0.6234310000, 1.3652700000", \
                        "0.0932766000, 0.0997810000, 0.1231240000, 0.1785520000, 0.3104880000, 0.6234390000, 1.3652700000", \
                        "0.1292490000, 0.1355510000, 0.1501700000, 0.1958570000, 0.3201550000, 0.6249710000, 1.3652900000", \
                        "0.2261600000, 0.2351950000, 0.2554650000, 0.2987090000, 0.4056340000, 0.6908290000, 1.3860600000", \
                        "0.4465230000, 0.4624570000, 0.4973960000, 0.5692690000, 0.7038290000, 0.9838750000, 1.6400700000");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0189107200, 0.0197543488, 0.0217335040, 0.0263072256, 0.0366272320, 0.0665724800, 0.1319539200", \
                        "0.0189121600, 0.0197663488, 0.0217691840, 0.0263941056, 0.0368253120, 0.0667561600, 0.1323027200", \
                        "0.0188958400, 0.0197697088, 0.0218152640, 0.0265489856, 0.0372349120, 0.0667963200, 0.1323587200", \
                        "0.0189094400, 0.0197959488, 0.0218856640, 0.0267752256, 0.0379637120, 0.0625956800, 0.1323091200", \
                        "0.0189721600, 0.0198583488, 0.0219559040, 0.0269173056, 0.0385809920, 0.0652353600, 0.1229299200", \
                        "0.0191012800, 0.0199842688, 0.0220728640, 0.0270192256, 0.0387275520, 0.0664078400, 0.1302819200", \
                        "0.0192609600, 0.0201397888, 0.0222271040, 0.0271627456, 0.0388525120, 0.0665315200, 0.1320787200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0025261760, 0.0016549248, -0.0004091200, -0.0053064224, -0.0169237280, -0.0442836160, -0.1095464160", \
                        "0.0025871200, 0.0017171648, -0.0003457440, -0.0052406624, -0.0168577760, -0.0443419360, -0.1097150240", \
                        "0.0026432640, 0.0017764608, -0.0002774880, -0.0051599264, -0.0167648960, -0.0442378720, -0.1096264320", \
                        "0.0025974240, 0.0017412128, -0.0002942720, -0.0051446144, -0.0167101280, -0.0442388960, -0.1095255520", \
                        "0.0023688640, 0.0015213568, -0.0004941280, -0.0053029664, -0.0168013280, -0.0442572960, -0.1095827200", \
                        "0.0020278400, 0.0011780928, -0.0008393440, -0.0056387424, -0.0170882880, -0.0444447200, -0.1096655840", \
                        "0.0018045120, 0.0009434048, -0.0010972640, -0.0059407904, -0.0174442880, -0.0448001120, -0.1099203360");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.4272670000, 0.4638630000, 0.5500250000, 0.7527390000, 1.2308700000, 2.3676700000, 5.0460300000", \
                        "0.4374290000, 0.4743200000, 0.5610190000, 0.7645200000, 1.2434200000, 2.3796200000, 5.0567000000", \
                        "0.4652720000, 0.5025020000, 0.5899280000, 0.7947190000, 1.2752800000, 2.4135200000, 5.0912200000", \
                        "0.5442070000, 0.5814140000, 0.6689250000, 0.8743080000, 1.3564300000, 2.4914100000, 5.1775700000", \
                        "0.7648540000, 0.8018860000, 0.8889980000, 1.0936500000, 1.5750800000, 2.7106300000, 5.3934800000", \
                        "1.3741100000, 1.4144800000, 1.5056400000, 1.7110100000, 2.1922300000, 3.3263900000, 6.0087300000", \
                        "2.8706900000, 2.9331400000, 3.0697800000, 3.3526900000, 3.9124500000, 5.0616600000, 7.7448600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.1191930000, 0.1276500000, 0.1472290000, 0.1922030000, 0.2958340000, 0.5370670000, 1.1072600000", \
                        "0.1281310000, 0.1366100000, 0.1562270000, 0.2012690000, 0.3050320000, 0.5458090000, 1.1140500000", \
                        "0.1508790000, 0.1593950000, 0.1791010000, 0.2242770000, 0.3282140000, 0.5698990000, 1.1379100000", \
                        "0.2082120000, 0.2167520000, 0.2365520000, 0.2820070000, 0.3863580000, 0.6288390000, 1.1984300000", \
                        "0.3451580000, 0.3564260000, 0.3814090000, 0.4345820000, 0.5449420000, 0.7887640000, 1.3596200000", \
                        "0.6034480000, 0.6230410000, 0.6660230000, 0.7540310000, 0.9203890000, 1.2212600000, 1.8086500000", \
                        "1.0393800000, 1.0755400000, 1.1561300000, 1.3207100000, 1.6239600000, 2.1357100000, 2.9646000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.4051260000, 0.4525280000, 0.5647380000, 0.8298440000, 1.4538500000, 2.9180400000, 6.3390900000", \
                        "0.4060840000, 0.4534940000, 0.5657160000, 0.8307960000, 1.4546900000, 2.9186800000, 6.3396700000", \
                        "0.4074750000, 0.4549100000, 0.5671630000, 0.8322580000, 1.4560500000, 2.9202300000, 6.3407800000", \
                        "0.4091990000, 0.4566510000, 0.5689270000, 0.8340330000, 1.4577400000, 2.9203100000, 6.3424100000", \
                        "0.4118940000, 0.4592920000, 0.5714540000, 0.8363700000, 1.4596900000, 2.9218600000, 6.3419400000", \
                        "0.4716910000, 0.5129870000, 0.6129710000, 0.8582930000, 1.4633300000, 2.9240000000, 6.3431200000", \
                        "0.7693330000, 0.8128850000, 0.9119520000, 1.1325300000, 1.6359500000, 2.9645500000, 6.3453300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0886964000, 0.0987644000, 0.1224860000, 0.1783420000, 0.3103980000, 0.6235040000, 1.3653600000", \
                        "0.0886995000, 0.0987700000, 0.1224840000, 0.1783430000, 0.3103950000, 0.6234750000, 1.3653800000", \
                        "0.0886317000, 0.0987112000, 0.1224370000, 0.1783200000, 0.3103900000, 0.6234980000, 1.3653700000", \
                        "0.0892859000, 0.0991143000, 0.1224160000, 0.1780000000, 0.3103620000, 0.6234350000, 1.3654300000", \
                        "0.1191000000, 0.1290390000, 0.1516760000, 0.2023880000, 0.3220910000, 0.6243860000, 1.3652900000", \
                        "0.2128980000, 0.2271200000, 0.2582200000, 0.3219930000, 0.4483260000, 0.7126600000, 1.3858600000", \
                        "0.4304520000, 0.4550980000, 0.5078880000, 0.6116350000, 0.7982140000, 1.1229100000, 1.7442200000");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0159123200, 0.0167873088, 0.0188311040, 0.0235387456, 0.0341646720, 0.0634052800, 0.1286755200", \
                        "0.0158121600, 0.0167034688, 0.0187816640, 0.0235584256, 0.0343113920, 0.0634964800, 0.1289219200", \
                        "0.0156161600, 0.0165241088, 0.0186434240, 0.0235320256, 0.0345485120, 0.0586443200, 0.1289555200", \
                        "0.0154444800, 0.0163529088, 0.0184906240, 0.0234837056, 0.0349253120, 0.0601374400, 0.1290435200", \
                        "0.0154185600, 0.0163162688, 0.0184373440, 0.0234429056, 0.0351968320, 0.0621435200, 0.1205939200", \
                        "0.0155294400, 0.0164164288, 0.0185152640, 0.0234819456, 0.0352246720, 0.0629592000, 0.1270723200", \
                        "0.0156782400, 0.0165605888, 0.0186463040, 0.0235896256, 0.0352883520, 0.0629921600, 0.1285699200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0025580320, 0.0016983008, -0.0003480000, -0.0052257024, -0.0168261280, -0.0443534240, -0.1096191040", \
                        "0.0026075520, 0.0017532448, -0.0002828320, -0.0051411744, -0.0167252960, -0.0442703520, -0.1096584000", \
                        "0.0026419200, 0.0017903808, -0.0002348160, -0.0050705024, -0.0166209760, -0.0441364320, -0.1095015520", \
                        "0.0025460320, 0.0017014208, -0.0003101760, -0.0051166784, -0.0166194560, -0.0440858880, -0.1094171360", \
                        "0.0022602880, 0.0014188288, -0.0005825120, -0.0053593024, -0.0167972960, -0.0441746080, -0.1094332960", \
                        "0.0019126240, 0.0010630848, -0.0009532640, -0.0057465984, -0.0171711520, -0.0444629280, -0.1095940640", \
                        "0.0017250080, 0.0008630208, -0.0011800320, -0.0060276224, -0.0175377920, -0.0448895040, -0.1099574880");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.2567460000, 0.2920400000, 0.3756950000, 0.5743920000, 1.0471900000, 2.1718300000, 4.8435300000", \
                        "0.2603400000, 0.2962510000, 0.3811420000, 0.5817930000, 1.0567600000, 2.1819700000, 4.8538800000", \
                        "0.2777800000, 0.3139910000, 0.3998820000, 0.6029260000, 1.0814700000, 2.2110100000, 4.8828400000", \
                        "0.3485980000, 0.3840900000, 0.4691050000, 0.6721690000, 1.1531600000, 2.2871100000, 4.9643300000", \
                        "0.5779620000, 0.6108080000, 0.6918710000, 0.8902310000, 1.3677000000, 2.5017000000, 5.1836900000", \
                        "1.2117300000, 1.2527500000, 1.3426300000, 1.5300000000, 1.9934000000, 3.1192700000, 5.7980600000", \
                        "2.6221800000, 2.6951000000, 2.8533300000, 3.1722400000, 3.7636300000, 4.8822900000, 7.5471100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0950629000, 0.1035670000, 0.1232230000, 0.1683140000, 0.2720740000, 0.5137850000, 1.0830600000", \
                        "0.1032020000, 0.1117600000, 0.1315390000, 0.1768490000, 0.2808990000, 0.5228290000, 1.0916300000", \
                        "0.1253870000, 0.1339690000, 0.1538280000, 0.1993450000, 0.3037550000, 0.5461940000, 1.1157000000", \
                        "0.1875150000, 0.1954420000, 0.2146620000, 0.2599310000, 0.3646440000, 0.6075830000, 1.1777300000", \
                        "0.3233970000, 0.3365010000, 0.3651210000, 0.4237590000, 0.5353900000, 0.7776890000, 1.3482100000", \
                        "0.5482720000, 0.5714780000, 0.6220100000, 0.7245600000, 0.9153920000, 1.2448700000, 1.8291100000", \
                        "0.8818780000, 0.9255450000, 1.0199600000, 1.2092700000, 1.5543400000, 2.1323800000, 3.0548500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.3649590000, 0.4156720000, 0.5340790000, 0.8081540000, 1.4410800000, 2.9099100000, 6.3346600000", \
                        "0.3623710000, 0.4136400000, 0.5329010000, 0.8077820000, 1.4410500000, 2.9099000000, 6.3346600000", \
                        "0.3566440000, 0.4088340000, 0.5297690000, 0.8065150000, 1.4407400000, 2.9097900000, 6.3346200000", \
                        "0.3443230000, 0.3980810000, 0.5221860000, 0.8029680000, 1.4395700000, 2.9094600000, 6.3345100000", \
                        "0.3462380000, 0.3928130000, 0.5064700000, 0.7860520000, 1.4348100000, 2.9078800000, 6.3338700000", \
                        "0.4858130000, 0.5229490000, 0.6044810000, 0.8259270000, 1.4168100000, 2.9007900000, 6.3316300000", \
                        "0.9441650000, 0.9627070000, 1.0421600000, 1.2569400000, 1.7100500000, 2.9484900000, 6.3216000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0873708000, 0.0975525000, 0.1215070000, 0.1777760000, 0.3102440000, 0.6234090000, 1.3652500000", \
                        "0.0874556000, 0.0976293000, 0.1215670000, 0.1778070000, 0.3102530000, 0.6234170000, 1.3652600000", \
                        "0.0871124000, 0.0973584000, 0.1213950000, 0.1777360000, 0.3102360000, 0.6234210000, 1.3652700000", \
                        "0.0884517000, 0.0978536000, 0.1205470000, 0.1758340000, 0.3098890000, 0.6234070000, 1.3652700000", \
                        "0.1620480000, 0.1678640000, 0.1815290000, 0.2210330000, 0.3304870000, 0.6236270000, 1.3652900000", \
                        "0.3332930000, 0.3409640000, 0.3594640000, 0.4020580000, 0.5187070000, 0.7681850000, 1.3977400000", \
                        "0.7329670000, 0.7419210000, 0.7656730000, 0.8252360000, 0.9608860000, 1.3211900000, 1.9399700000");
                }
            }
            internal_power () {
                related_pin : "E";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0204129600, 0.0213013888, 0.0234027840, 0.0283582656, 0.0400302720, 0.0674564800, 0.1318995200", \
                        "0.0203331200, 0.0212274688, 0.0233397440, 0.0283133056, 0.0400123520, 0.0674820800, 0.1320051200", \
                        "0.0202200000, 0.0211193088, 0.0232411840, 0.0282379456, 0.0399838720, 0.0675355200, 0.1321747200", \
                        "0.0201436800, 0.0210373888, 0.0231507840, 0.0281454656, 0.0399221120, 0.0676020800, 0.1324979200", \
                        "0.0201676800, 0.0210551488, 0.0231531840, 0.0281200256, 0.0398693120, 0.0676291200, 0.1329587200", \
                        "0.0202753600, 0.0211589888, 0.0232471040, 0.0281933056, 0.0399057920, 0.0676270400, 0.1332227200", \
                        "0.0204284800, 0.0213068288, 0.0233901440, 0.0283246656, 0.0400142720, 0.0676944000, 0.1332579200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0027566400, 0.0018960288, -0.0001509120, -0.0050260224, -0.0166130400, -0.0441291040, -0.1093873920", \
                        "0.0028217120, 0.0019654688, -0.0000733120, -0.0049335584, -0.0165148480, -0.0440541280, -0.1094537920", \
                        "0.0028772000, 0.0020231808, -0.0000064960, -0.0048483904, -0.0164027200, -0.0439155360, -0.1092759040", \
                        "0.0028106720, 0.0019627168, -0.0000558240, -0.0048725824, -0.0163875680, -0.0438626400, -0.1091959200", \
                        "0.0025621760, 0.0017176288, -0.0002900640, -0.0050790464, -0.0165360640, -0.0439328640, -0.1092039360", \
                        "0.0022453600, 0.0013945728, -0.0006258240, -0.0054271904, -0.0168677600, -0.0441841280, -0.1093407840", \
                        "0.0020694080, 0.0012068128, -0.0008372960, -0.0056875104, -0.0172039360, -0.0445696800, -0.1096626720");
                }
            }
            timing () {
                related_pin : "E";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.3284600000, 0.3532330000, 0.4110680000, 0.5456860000, 1.0137300000, 2.1316700000, 4.7955200000", \
                        "0.3372180000, 0.3622940000, 0.4206920000, 0.5561090000, 1.0209800000, 2.1411300000, 4.8007400000", \
                        "0.3642180000, 0.3894510000, 0.4482770000, 0.5845750000, 1.0464200000, 2.1688600000, 4.8294600000", \
                        "0.4445690000, 0.4695970000, 0.5281310000, 0.6643390000, 1.1216500000, 2.2472600000, 4.9121700000", \
                        "0.6755700000, 0.7002470000, 0.7581090000, 0.8932570000, 1.3405300000, 2.4665900000, 5.1350700000", \
                        "1.3196500000, 1.3480000000, 1.4108300000, 1.5446700000, 1.9690900000, 3.0882900000, 5.7546200000", \
                        "2.8109500000, 2.8617100000, 2.9734800000, 3.2050400000, 3.7373300000, 4.8537500000, 7.5076100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.1310890000, 0.1393950000, 0.1585260000, 0.2021950000, 0.3024350000, 0.5358140000, 1.0852500000", \
                        "0.1403890000, 0.1487480000, 0.1679840000, 0.2118460000, 0.3122970000, 0.5457090000, 1.0943000000", \
                        "0.1628020000, 0.1711930000, 0.1905190000, 0.2345750000, 0.3353630000, 0.5693280000, 1.1188500000", \
                        "0.2158650000, 0.2242720000, 0.2436660000, 0.2879470000, 0.3891210000, 0.6235230000, 1.1736900000", \
                        "0.3385260000, 0.3485130000, 0.3710570000, 0.4205120000, 0.5267420000, 0.7620380000, 1.3129000000", \
                        "0.5896660000, 0.6053070000, 0.6397500000, 0.7112770000, 0.8520010000, 1.1283900000, 1.6962300000", \
                        "1.0373900000, 1.0675700000, 1.1332800000, 1.2672300000, 1.5158800000, 1.9413900000, 2.6726100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.3661810000, 0.3978230000, 0.5137850000, 0.7890270000, 1.4216700000, 2.8870000000, 6.3023800000", \
                        "0.3664580000, 0.3980930000, 0.5122840000, 0.7884180000, 1.4215100000, 2.8869000000, 6.3023500000", \
                        "0.3670090000, 0.3986270000, 0.5092630000, 0.7871970000, 1.4212200000, 2.8868500000, 6.3023100000", \
                        "0.3676690000, 0.3993410000, 0.5019650000, 0.7837610000, 1.4201600000, 2.8865600000, 6.3021900000", \
                        "0.3658810000, 0.3970680000, 0.4900570000, 0.7667260000, 1.4152200000, 2.8850100000, 6.3015600000", \
                        "0.4790980000, 0.5152540000, 0.5968110000, 0.8137960000, 1.3987900000, 2.8776500000, 6.2993100000", \
                        "0.8960850000, 0.9353040000, 1.0393000000, 1.2527500000, 1.7019700000, 2.9295200000, 6.2889400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0866795000, 0.0963461000, 0.1191000000, 0.1727420000, 0.2998200000, 0.6014270000, 1.3164500000", \
                        "0.0866774000, 0.0963361000, 0.1190850000, 0.1727360000, 0.2998200000, 0.6014340000, 1.3164600000", \
                        "0.0866356000, 0.0963096000, 0.1190690000, 0.1727250000, 0.2998200000, 0.6014380000, 1.3164600000", \
                        "0.0868046000, 0.0963502000, 0.1188840000, 0.1726230000, 0.2998240000, 0.6014420000, 1.3164600000", \
                        "0.1213630000, 0.1275950000, 0.1421480000, 0.1894880000, 0.3091160000, 0.6028160000, 1.3164800000", \
                        "0.2432950000, 0.2513640000, 0.2697540000, 0.3099420000, 0.3946580000, 0.6702960000, 1.3381200000", \
                        "0.5361420000, 0.5473090000, 0.5731520000, 0.6303050000, 0.7468440000, 0.9680840000, 1.6003000000");
                }
            }
        }
    }
}
