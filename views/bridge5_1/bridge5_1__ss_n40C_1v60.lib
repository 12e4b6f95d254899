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
            capacitance : 0.0023849812;
            rise_capacitance : 0.0023909500;
            fall_capacitance : 0.0023790125;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0002378912, -0.0002220560, -0.0002046176, -0.0001764160, -0.0001247120, -0.0000497429, 0.0000381267");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0029038080, 0.0029226400, 0.0029247200, 0.0029244800, 0.0029210560, 0.0029175200, 0.0029151520");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0022048937;
            rise_capacitance : 0.0022185562;
            fall_capacitance : 0.0021912312;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024358560, -0.0024240320, -0.0024197440, -0.0024186240, -0.0024179200, -0.0024175520, -0.0024172480");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0023900960, 0.0024092160, 0.0024132160, 0.0024155680, 0.0024162880, 0.0024168160, 0.0024172640");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0037484906;
            rise_capacitance : 0.0037756937;
            fall_capacitance : 0.0037212875;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0049038880, -0.0049046240, -0.0049047040, -0.0049064640, -0.0049064800, -0.0049067040, -0.0049069440");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0048957760, 0.0049046400, 0.0049051680, 0.0049057920, 0.0049056480, 0.0049053440, 0.0049052160");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0035626656;
            rise_capacitance : 0.0035697063;
            fall_capacitance : 0.0035556250;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0030996320, -0.0030905280, -0.0030797120, -0.0030602240, -0.0030200160, -0.0029594880, -0.0028878400");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0052810720, 0.0052936320, 0.0052936960, 0.0052928160, 0.0052907520, 0.0052887680, 0.0052871040");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("E") {
            direction : "input";
            capacitance : 0.0036660187;
            rise_capacitance : 0.0036775750;
            fall_capacitance : 0.0036544625;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0047596800, -0.0047614720, -0.0047613280, -0.0047631680, -0.0047633280, -0.0047635680, -0.0047640800");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0047570080, 0.0047620640, 0.0047619680, 0.0047615520, 0.0047615040, 0.0047616000, 0.0047620000");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A & B) | (A & C & E) | (D & E) | (B & C & D))";
            max_capacitance : 0.0161457002;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0186884800, 0.0195431488, 0.0215399040, 0.0261248256, 0.0364160320, 0.0667619200, 0.1321987200", \
                        "0.0186947200, 0.0195621888, 0.0215875840, 0.0262392256, 0.0366761920, 0.0668518400, 0.1323987200", \
                        "0.0186763200, 0.0195586688, 0.0216239040, 0.0263901056, 0.0371041920, 0.0669089600, 0.1324883200", \
                        "0.0187348800, 0.0196250688, 0.0217247040, 0.0266345856, 0.0378571520, 0.0625241600, 0.1326563200", \
                        "0.0188888000, 0.0197762688, 0.0218779840, 0.0268504256, 0.0385347520, 0.0652278400, 0.1230147200", \
                        "0.0191352000, 0.0200165888, 0.0221064640, 0.0270553856, 0.0387737920, 0.0664739200, 0.1304355200", \
                        "0.0194166400, 0.0202961088, 0.0223799040, 0.0273160256, 0.0390040320, 0.0666904000, 0.1322515200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0039785920, 0.0031070848, 0.0010404640, -0.0038622304, -0.0154869120, -0.0430748000, -0.1084720160", \
                        "0.0039509760, 0.0030805408, 0.0010162880, -0.0038797504, -0.0154964160, -0.0430596800, -0.1084290880", \
                        "0.0038974080, 0.0030278048, 0.0009661600, -0.0039265024, -0.0155405760, -0.0431048800, -0.1084977760", \
                        "0.0038249120, 0.0029588288, 0.0009031680, -0.0039805824, -0.0155846720, -0.0431427840, -0.1085344000", \
                        "0.0037397440, 0.0028750848, 0.0008233920, -0.0040500224, -0.0156369600, -0.0431772960, -0.1085580000", \
                        "0.0036858080, 0.0028179648, 0.0007607520, -0.0041194144, -0.0157056320, -0.0432298560, -0.1085890560", \
                        "0.0037030720, 0.0028317568, 0.0007663040, -0.0041302784, -0.0157432480, -0.0432896000, -0.1086442560");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.4519410000, 0.4893690000, 0.5771250000, 0.7823650000, 1.2634900000, 2.4013500000, 5.0769800000", \
                        "0.4605830000, 0.4982680000, 0.5865900000, 0.7928430000, 1.2751600000, 2.4133100000, 5.0878300000", \
                        "0.4861000000, 0.5238500000, 0.6124650000, 0.8196240000, 1.3036200000, 2.4442800000, 5.1195900000", \
                        "0.5652880000, 0.6027180000, 0.6907930000, 0.8974890000, 1.3821100000, 2.5197500000, 5.2044300000", \
                        "0.7832500000, 0.8203420000, 0.9076680000, 1.1129700000, 1.5956000000, 2.7327000000, 5.4147600000", \
                        "1.3606700000, 1.4000400000, 1.4902500000, 1.6948100000, 2.1756000000, 3.3094400000, 5.9892300000", \
                        "2.7928900000, 2.8462400000, 2.9657700000, 3.2242200000, 3.7660200000, 4.9139000000, 7.5910900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0835004000, 0.0916427000, 0.1105230000, 0.1539770000, 0.2541110000, 0.4873060000, 1.0362300000", \
                        "0.0908170000, 0.0989640000, 0.1178580000, 0.1613470000, 0.2615700000, 0.4949060000, 1.0434400000", \
                        "0.1122410000, 0.1203750000, 0.1392580000, 0.1827580000, 0.2830440000, 0.5165700000, 1.0657300000", \
                        "0.1753660000, 0.1831600000, 0.2008160000, 0.2435210000, 0.3436650000, 0.5772660000, 1.1267300000", \
                        "0.3073000000, 0.3202800000, 0.3485960000, 0.4065020000, 0.5164160000, 0.7483440000, 1.2975500000", \
                        "0.5288320000, 0.5517800000, 0.6016890000, 0.7027240000, 0.8904590000, 1.2143300000, 1.7809900000", \
                        "0.8583820000, 0.9016770000, 0.9951940000, 1.1822600000, 1.5224200000, 2.0909400000, 2.9971200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.4021160000, 0.4497500000, 0.5624490000, 0.8283110000, 1.4522200000, 2.9196100000, 6.3364800000", \
                        "0.4022730000, 0.4499170000, 0.5626240000, 0.8284880000, 1.4524000000, 2.9196900000, 6.3365400000", \
                        "0.4026680000, 0.4503360000, 0.5630620000, 0.8289460000, 1.4528400000, 2.9199400000, 6.3367300000", \
                        "0.4035270000, 0.4512170000, 0.5640130000, 0.8300310000, 1.4539600000, 2.9153500000, 6.3372200000", \
                        "0.4048730000, 0.4525970000, 0.5655500000, 0.8319560000, 1.4562600000, 2.9173600000, 6.3312900000", \
                        "0.4448520000, 0.4887830000, 0.5940690000, 0.8478470000, 1.4602300000, 2.9211300000, 6.3348300000", \
                        "0.6432330000, 0.6895930000, 0.7965810000, 1.0410500000, 1.5948900000, 2.9631400000, 6.3411600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0846576000, 0.0944699000, 0.1175700000, 0.1718450000, 0.2995760000, 0.6014240000, 1.3164500000", \
                        "0.0845697000, 0.0943912000, 0.1175130000, 0.1718180000, 0.2995690000, 0.6014280000, 1.3164500000", \
                        "0.0833237000, 0.0934899000, 0.1170320000, 0.1716320000, 0.2995320000, 0.6014210000, 1.3164600000", \
                        "0.0883203000, 0.0970585000, 0.1182090000, 0.1702130000, 0.2988830000, 0.6014080000, 1.3164500000", \
                        "0.1406080000, 0.1512270000, 0.1743300000, 0.2221230000, 0.3255290000, 0.6030980000, 1.3164800000", \
                        "0.2597930000, 0.2772550000, 0.3141770000, 0.3863480000, 0.5183280000, 0.7590930000, 1.3560200000", \
                        "0.5265780000, 0.5579730000, 0.6231350000, 0.7462800000, 0.9590340000, 1.3110300000, 1.9124600000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0189312000, 0.0197741888, 0.0217493440, 0.0263022656, 0.0365408320, 0.0669473600, 0.1324083200", \
                        "0.0189192000, 0.0197733888, 0.0217723840, 0.0263816256, 0.0367534720, 0.0669873600, 0.1324883200", \
                        "0.0189576000, 0.0198277888, 0.0218663040, 0.0265821056, 0.0372131520, 0.0670510400, 0.1325827200", \
                        "0.0191041600, 0.0199871488, 0.0220690240, 0.0269393856, 0.0380793920, 0.0625944000, 0.1328067200", \
                        "0.0193193600, 0.0202042688, 0.0222994240, 0.0272558656, 0.0388998720, 0.0654820800, 0.1229971200", \
                        "0.0196011200, 0.0204829888, 0.0225688640, 0.0275113856, 0.0392160320, 0.0668833600, 0.1307187200", \
                        "0.0199036800, 0.0207839488, 0.0228677440, 0.0278003456, 0.0394833920, 0.0671584000, 0.1326947200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0038554400, 0.0029828608, 0.0009116320, -0.0039933664, -0.0156235040, -0.0432148800, -0.1086163360", \
                        "0.0038271680, 0.0029563488, 0.0008883040, -0.0040117504, -0.0156324320, -0.0432017600, -0.1085791200", \
                        "0.0037801120, 0.0029094688, 0.0008428480, -0.0040554304, -0.0156748000, -0.0432439040, -0.1086416160", \
                        "0.0037288320, 0.0028597248, 0.0007983840, -0.0040939584, -0.0157091040, -0.0432782720, -0.1086798560", \
                        "0.0036848640, 0.0028154208, 0.0007569120, -0.0041296224, -0.0157360800, -0.0432974400, -0.1086958080", \
                        "0.0036656480, 0.0027962528, 0.0007333280, -0.0041579264, -0.0157646560, -0.0433182720, -0.1087076800", \
                        "0.0036964320, 0.0028243168, 0.0007561120, -0.0041461344, -0.0157706080, -0.0433394880, -0.1087277440");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.4628570000, 0.5002160000, 0.5879990000, 0.7937480000, 1.2765500000, 2.4171700000, 5.1026900000", \
                        "0.4706350000, 0.5081700000, 0.5962630000, 0.8024530000, 1.2856800000, 2.4270300000, 5.1088500000", \
                        "0.4981110000, 0.5357430000, 0.6240920000, 0.8308430000, 1.3149000000, 2.4580000000, 5.1407700000", \
                        "0.5801810000, 0.6176650000, 0.7057750000, 0.9123620000, 1.3968100000, 2.5357000000, 5.2269700000", \
                        "0.7999670000, 0.8372730000, 0.9250110000, 1.1309200000, 1.6144000000, 2.7530400000, 5.4404900000", \
                        "1.3794000000, 1.4186700000, 1.5086700000, 1.7141600000, 2.1966300000, 3.3335500000, 6.0197500000", \
                        "2.8198900000, 2.8725000000, 2.9909400000, 3.2478900000, 3.7885400000, 4.9388500000, 7.6240000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.1255930000, 0.1340800000, 0.1536780000, 0.1986840000, 0.3023530000, 0.5440970000, 1.1133500000", \
                        "0.1341270000, 0.1426280000, 0.1622440000, 0.2072860000, 0.3110340000, 0.5528100000, 1.1213800000", \
                        "0.1560100000, 0.1645210000, 0.1841580000, 0.2292370000, 0.3330610000, 0.5750950000, 1.1445000000", \
                        "0.2094590000, 0.2179630000, 0.2376390000, 0.2827880000, 0.3867020000, 0.6288320000, 1.1986000000", \
                        "0.3320800000, 0.3421290000, 0.3648810000, 0.4149940000, 0.5234720000, 0.7660320000, 1.3360000000", \
                        "0.5818930000, 0.5976450000, 0.6323020000, 0.7043020000, 0.8463380000, 1.1279300000, 1.7128900000", \
                        "1.0257100000, 1.0560600000, 1.1225500000, 1.2575800000, 1.5077900000, 1.9359400000, 2.6781300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.4160470000, 0.4638690000, 0.5769770000, 0.8438170000, 1.4699900000, 2.9420000000, 6.3678600000", \
                        "0.4162090000, 0.4640330000, 0.5771440000, 0.8439880000, 1.4701500000, 2.9420900000, 6.3679200000", \
                        "0.4166320000, 0.4644630000, 0.5776000000, 0.8444520000, 1.4706000000, 2.9423400000, 6.3681000000", \
                        "0.4175190000, 0.4653830000, 0.5785840000, 0.8455620000, 1.4717200000, 2.9376700000, 6.3686000000", \
                        "0.4188540000, 0.4667680000, 0.5801410000, 0.8475100000, 1.4740600000, 2.9397200000, 6.3627700000", \
                        "0.4559210000, 0.5002550000, 0.6064320000, 0.8620900000, 1.4778900000, 2.9435700000, 6.3662700000", \
                        "0.6509940000, 0.6976080000, 0.8049620000, 1.0507000000, 1.6084900000, 2.9841100000, 6.3725100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0892673000, 0.0992994000, 0.1229160000, 0.1785980000, 0.3104720000, 0.6234320000, 1.3652700000", \
                        "0.0892773000, 0.0993054000, 0.1229240000, 0.1786060000, 0.3104720000, 0.6234320000, 1.3652700000", \
                        "0.0892362000, 0.0992740000, 0.1229070000, 0.1785950000, 0.3104750000, 0.6234350000, 1.3652700000", \
                        "0.0898872000, 0.0997810000, 0.1231260000, 0.1785520000, 0.3104890000, 0.6234410000, 1.3652700000", \
                        "0.1091540000, 0.1192470000, 0.1425800000, 0.1958570000, 0.3201550000, 0.6249720000, 1.3652900000", \
                        "0.1810760000, 0.1931750000, 0.2202770000, 0.2789250000, 0.4056340000, 0.6908290000, 1.3860600000", \
                        "0.3762610000, 0.3959640000, 0.4386960000, 0.5244900000, 0.6833010000, 0.9838760000, 1.6400700000");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0189108800, 0.0197545088, 0.0217333440, 0.0263070656, 0.0366269120, 0.0665718400, 0.1319539200", \
                        "0.0189121600, 0.0197663488, 0.0217691840, 0.0263937856, 0.0368249920, 0.0667558400, 0.1323027200", \
                        "0.0188960000, 0.0197697088, 0.0218152640, 0.0265488256, 0.0372345920, 0.0667956800, 0.1323571200", \
                        "0.0189096000, 0.0197959488, 0.0218856640, 0.0267747456, 0.0379632320, 0.0625953600, 0.1323091200", \
                        "0.0189712000, 0.0198575488, 0.0219552640, 0.0269171456, 0.0385808320, 0.0652352000, 0.1229299200", \
                        "0.0191011200, 0.0199839488, 0.0220725440, 0.0270184256, 0.0387269120, 0.0664076800, 0.1302819200", \
                        "0.0192614400, 0.0201402688, 0.0222275840, 0.0271627456, 0.0388526720, 0.0665312000, 0.1320787200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0025262080, 0.0016556128, -0.0004087520, -0.0053063264, -0.0169236000, -0.0442836160, -0.1095464160", \
                        "0.0025878400, 0.0017174528, -0.0003455040, -0.0052405664, -0.0168575200, -0.0443419360, -0.1097150400", \
                        "0.0026432800, 0.0017764608, -0.0002772640, -0.0051595424, -0.0167646240, -0.0442378720, -0.1096264320", \
                        "0.0025979520, 0.0017415008, -0.0002940960, -0.0051445024, -0.0167099040, -0.0442387680, -0.1095255360", \
                        "0.0023691520, 0.0015216448, -0.0004938720, -0.0053027584, -0.0168011520, -0.0442572320, -0.1095827200", \
                        "0.0020280960, 0.0011783488, -0.0008390880, -0.0056385024, -0.0170880640, -0.0444445280, -0.1096653440", \
                        "0.0018047680, 0.0009436928, -0.0010969600, -0.0059404384, -0.0174439200, -0.0447998880, -0.1099202240");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.4272730000, 0.4638630000, 0.5500230000, 0.7527400000, 1.2308700000, 2.3676600000, 5.0460300000", \
                        "0.4374330000, 0.4743230000, 0.5610220000, 0.7645210000, 1.2434200000, 2.3796200000, 5.0567000000", \
                        "0.4652760000, 0.5025050000, 0.5899300000, 0.7947210000, 1.2752800000, 2.4135100000, 5.0911900000", \
                        "0.5442140000, 0.5814180000, 0.6689270000, 0.8743080000, 1.3564300000, 2.4914100000, 5.1775800000", \
                        "0.7648180000, 0.8018520000, 0.8889730000, 1.0936300000, 1.5750800000, 2.7106300000, 5.3934800000", \
                        "1.3741100000, 1.4144800000, 1.5056300000, 1.7109900000, 2.1922100000, 3.3263900000, 6.0087300000", \
                        "2.8707200000, 2.9331700000, 3.0698000000, 3.3527000000, 3.9124500000, 5.0616500000, 7.7448500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.1191930000, 0.1276540000, 0.1472310000, 0.1922030000, 0.2958340000, 0.5370670000, 1.1072600000", \
                        "0.1281350000, 0.1366120000, 0.1562290000, 0.2012690000, 0.3050330000, 0.5458090000, 1.1140500000", \
                        "0.1508790000, 0.1593950000, 0.1791010000, 0.2242790000, 0.3282160000, 0.5698990000, 1.1379100000", \
                        "0.2082090000, 0.2167480000, 0.2365470000, 0.2820020000, 0.3863590000, 0.6288390000, 1.1984300000", \
                        "0.3451520000, 0.3564210000, 0.3814040000, 0.4345790000, 0.5449390000, 0.7887630000, 1.3596200000", \
                        "0.6034460000, 0.6230400000, 0.6660210000, 0.7540280000, 0.9203860000, 1.2212600000, 1.8086500000", \
                        "1.0375300000, 1.0748500000, 1.1561300000, 1.3207100000, 1.6239600000, 2.1357100000, 2.9646000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.4051140000, 0.4525180000, 0.5647180000, 0.8298240000, 1.4538200000, 2.9180100000, 6.3390800000", \
                        "0.4060770000, 0.4534850000, 0.5657020000, 0.8307770000, 1.4546600000, 2.9186500000, 6.3396500000", \
                        "0.4074670000, 0.4549020000, 0.5671530000, 0.8322420000, 1.4560200000, 2.9202100000, 6.3407600000", \
                        "0.4091960000, 0.4566470000, 0.5689170000, 0.8340160000, 1.4577100000, 2.9202800000, 6.3423900000", \
                        "0.4118650000, 0.4592630000, 0.5714330000, 0.8363610000, 1.4596700000, 2.9218400000, 6.3419200000", \
                        "0.4716820000, 0.5129750000, 0.6129560000, 0.8582770000, 1.4633100000, 2.9239800000, 6.3431000000", \
                        "0.7693070000, 0.8128640000, 0.9119350000, 1.1325200000, 1.6359400000, 2.9645400000, 6.3453000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0886963000, 0.0987668000, 0.1224860000, 0.1783420000, 0.3103980000, 0.6235040000, 1.3653600000", \
                        "0.0886993000, 0.0987699000, 0.1224840000, 0.1783430000, 0.3103960000, 0.6234750000, 1.3653800000", \
                        "0.0886317000, 0.0987112000, 0.1224380000, 0.1783200000, 0.3103900000, 0.6234980000, 1.3653700000", \
                        "0.0892860000, 0.0991146000, 0.1224160000, 0.1780000000, 0.3103630000, 0.6234360000, 1.3654300000", \
                        "0.1191020000, 0.1290410000, 0.1516780000, 0.2023900000, 0.3220910000, 0.6243860000, 1.3652900000", \
                        "0.2128990000, 0.2271210000, 0.2582210000, 0.3219950000, 0.4483270000, 0.7126620000, 1.3858600000", \
                        "0.4304520000, 0.4550990000, 0.5078890000, 0.6116370000, 0.7982180000, 1.1229100000, 1.7442300000");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0159145600, 0.0167898688, 0.0188331840, 0.0235393856, 0.0341649920, 0.0634059200, 0.1286755200", \
                        "0.0158142400, 0.0167058688, 0.0187837440, 0.0235595456, 0.0343117120, 0.0634971200, 0.1289219200", \
                        "0.0156176000, 0.0165257088, 0.0186453440, 0.0235331456, 0.0345489920, 0.0586448000, 0.1289571200", \
                        "0.0154444800, 0.0163527488, 0.0184917440, 0.0234848256, 0.0349257920, 0.0601379200, 0.1290451200", \
                        "0.0154192000, 0.0163169088, 0.0184379840, 0.0234441856, 0.0351969920, 0.0621435200, 0.1205955200", \
                        "0.0155307200, 0.0164180288, 0.0185170240, 0.0234838656, 0.0352257920, 0.0629592000, 0.1270723200", \
                        "0.0156784000, 0.0165609088, 0.0186469440, 0.0235910656, 0.0352905920, 0.0629939200, 0.1285699200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0025582400, 0.0016980608, -0.0003480800, -0.0052251584, -0.0168248480, -0.0443527520, -0.1096199520", \
                        "0.0026074560, 0.0017531168, -0.0002829120, -0.0051405824, -0.0167247040, -0.0442699520, -0.1096584320", \
                        "0.0026415360, 0.0017900768, -0.0002351360, -0.0050701824, -0.0166204320, -0.0441360160, -0.1095017280", \
                        "0.0025461760, 0.0017011968, -0.0003106400, -0.0051170784, -0.0166196320, -0.0440857760, -0.1094172320", \
                        "0.0022602560, 0.0014187968, -0.0005825440, -0.0053593504, -0.0167973760, -0.0441747680, -0.1094333920", \
                        "0.0019124160, 0.0010628288, -0.0009536160, -0.0057471104, -0.0171715360, -0.0444630560, -0.1095942080", \
                        "0.0017245600, 0.0008622208, -0.0011807840, -0.0060281984, -0.0175377920, -0.0448895040, -0.1099575040");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.2567880000, 0.2920830000, 0.3757010000, 0.5743540000, 1.0471500000, 2.1718300000, 4.8435600000", \
                        "0.2603750000, 0.2962850000, 0.3811550000, 0.5817630000, 1.0567200000, 2.1819900000, 4.8539000000", \
                        "0.2778090000, 0.3140300000, 0.3999190000, 0.6029230000, 1.0814400000, 2.2110100000, 4.8828500000", \
                        "0.3485790000, 0.3840630000, 0.4690860000, 0.6721260000, 1.1531400000, 2.2871100000, 4.9643500000", \
                        "0.5779540000, 0.6108010000, 0.6918530000, 0.8901860000, 1.3675400000, 2.5016200000, 5.1837100000", \
                        "1.2117600000, 1.2527900000, 1.3426600000, 1.5300100000, 1.9933400000, 3.1191400000, 5.7980400000", \
                        "2.6221800000, 2.6951200000, 2.8533600000, 3.1723000000, 3.7636900000, 4.8822600000, 7.5469900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0950679000, 0.1035670000, 0.1232230000, 0.1683180000, 0.2720900000, 0.5137900000, 1.0830600000", \
                        "0.1032020000, 0.1117600000, 0.1315400000, 0.1768520000, 0.2809020000, 0.5228350000, 1.0916300000", \
                        "0.1253870000, 0.1339700000, 0.1538280000, 0.1993470000, 0.3037580000, 0.5461970000, 1.1157000000", \
                        "0.1875140000, 0.1954420000, 0.2146630000, 0.2599340000, 0.3646440000, 0.6075840000, 1.1777300000", \
                        "0.3233970000, 0.3365020000, 0.3651220000, 0.4237600000, 0.5353910000, 0.7776900000, 1.3482100000", \
                        "0.5482750000, 0.5714810000, 0.6220150000, 0.7245650000, 0.9153950000, 1.2448700000, 1.8291100000", \
                        "0.8818780000, 0.9255490000, 1.0199600000, 1.2092700000, 1.5543400000, 2.1323800000, 3.0548500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.3649860000, 0.4156930000, 0.5340750000, 0.8081450000, 1.4410800000, 2.9099200000, 6.3346800000", \
                        "0.3623970000, 0.4136610000, 0.5329020000, 0.8077720000, 1.4410500000, 2.9099200000, 6.3346900000", \
                        "0.3566690000, 0.4088640000, 0.5297860000, 0.8065060000, 1.4407400000, 2.9098000000, 6.3346500000", \
                        "0.3443070000, 0.3980630000, 0.5221890000, 0.8029520000, 1.4395800000, 2.9094700000, 6.3345300000", \
                        "0.3462320000, 0.3928060000, 0.5064590000, 0.7860310000, 1.4347900000, 2.9078900000, 6.3338800000", \
                        "0.4857780000, 0.5229130000, 0.6044490000, 0.8259130000, 1.4167600000, 2.9007800000, 6.3316500000", \
                        "0.8893250000, 0.9375410000, 1.0421200000, 1.2568700000, 1.7100100000, 2.9484600000, 6.3216000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0873718000, 0.0975533000, 0.1215080000, 0.1777800000, 0.3102490000, 0.6234150000, 1.3652600000", \
                        "0.0874577000, 0.0976295000, 0.1215680000, 0.1778120000, 0.3102570000, 0.6234220000, 1.3652600000", \
                        "0.0871128000, 0.0973584000, 0.1213950000, 0.1777380000, 0.3102400000, 0.6234250000, 1.3652700000", \
                        "0.0884520000, 0.0978538000, 0.1205460000, 0.1758340000, 0.3098890000, 0.6234090000, 1.3652700000", \
                        "0.1371560000, 0.1479760000, 0.1716590000, 0.2210330000, 0.3304860000, 0.6236270000, 1.3652900000", \
                        "0.2548280000, 0.2724830000, 0.3098790000, 0.3833770000, 0.5187050000, 0.7681840000, 1.3977400000", \
                        "0.5200620000, 0.5519190000, 0.6181160000, 0.7436690000, 0.9608860000, 1.3211900000, 1.9399700000");
                }
            }
            internal_power () {
                related_pin : "E";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0204164800, 0.0213045888, 0.0234053440, 0.0283600256, 0.0400313920, 0.0674569600, 0.1318995200", \
                        "0.0203371200, 0.0212306688, 0.0233423040, 0.0283152256, 0.0400134720, 0.0674825600, 0.1320051200", \
                        "0.0202241600, 0.0211231488, 0.0232442240, 0.0282401856, 0.0399849920, 0.0675361600, 0.1321747200", \
                        "0.0201478400, 0.0210413888, 0.0231546240, 0.0281483456, 0.0399237120, 0.0676028800, 0.1324979200", \
                        "0.0201715200, 0.0210604288, 0.0231581440, 0.0281241856, 0.0398720320, 0.0676305600, 0.1329603200", \
                        "0.0202827200, 0.0211655488, 0.0232527040, 0.0281976256, 0.0399091520, 0.0676291200, 0.1332243200", \
                        "0.0204316800, 0.0213100288, 0.0233933440, 0.0283277056, 0.0400173120, 0.0676979200, 0.1332611200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0027613440, 0.0018977088, -0.0001498880, -0.0050251744, -0.0166124160, -0.0441285120, -0.1093879520", \
                        "0.0028253440, 0.0019674688, -0.0000724000, -0.0049330304, -0.0165144320, -0.0440537120, -0.1094536000", \
                        "0.0028806240, 0.0020249568, -0.0000053760, -0.0048479104, -0.0164024320, -0.0439149440, -0.1092758560", \
                        "0.0028107520, 0.0019627808, -0.0000558560, -0.0048726944, -0.0163876160, -0.0438622240, -0.1091958720", \
                        "0.0025624640, 0.0017175488, -0.0002901600, -0.0050790944, -0.0165360320, -0.0439329760, -0.1092038240", \
                        "0.0022451840, 0.0013943648, -0.0006260480, -0.0054274624, -0.0168678560, -0.0441841600, -0.1093407840", \
                        "0.0020690720, 0.0012064448, -0.0008377440, -0.0056879424, -0.0172039360, -0.0445697120, -0.1096627040");
                }
            }
            timing () {
                related_pin : "E";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.3285360000, 0.3533060000, 0.4111250000, 0.5457320000, 0.8600100000, 1.5983000000, 3.3412800000", \
                        "0.3373070000, 0.3623690000, 0.4207550000, 0.5561530000, 0.8711560000, 1.6098300000, 3.3523300000", \
                        "0.3643180000, 0.3895450000, 0.4483510000, 0.5846320000, 0.9009160000, 1.6409300000, 3.3847000000", \
                        "0.4446560000, 0.4696790000, 0.5282080000, 0.6644000000, 0.9812850000, 1.7226200000, 3.4680500000", \
                        "0.6756450000, 0.7003540000, 0.7582120000, 0.8933410000, 1.2091700000, 1.9503600000, 3.6969800000", \
                        "1.3198300000, 1.3481600000, 1.4109600000, 1.5447600000, 1.8579000000, 2.5967100000, 4.3421000000", \
                        "2.8111200000, 2.8618800000, 2.9736400000, 3.2051900000, 3.6451500000, 4.4289200000, 6.1680300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.1311280000, 0.1394060000, 0.1585340000, 0.2021980000, 0.3024380000, 0.5358190000, 1.0852500000", \
                        "0.1404190000, 0.1487620000, 0.1679900000, 0.2118470000, 0.3123000000, 0.5457140000, 1.0943000000", \
                        "0.1628260000, 0.1712050000, 0.1905250000, 0.2345760000, 0.3353640000, 0.5693300000, 1.1188500000", \
                        "0.2158630000, 0.2242700000, 0.2436660000, 0.2879480000, 0.3891220000, 0.6235260000, 1.1736900000", \
                        "0.3385290000, 0.3485140000, 0.3710590000, 0.4205150000, 0.5267420000, 0.7620400000, 1.3129000000", \
                        "0.5896660000, 0.6053080000, 0.6397510000, 0.7112810000, 0.8520040000, 1.1283900000, 1.6962300000", \
                        "1.0373900000, 1.0675700000, 1.1332800000, 1.2672300000, 1.5158800000, 1.9413900000, 2.6726100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.3271450000, 0.3586660000, 0.4329260000, 0.6072260000, 1.0149500000, 1.9709200000, 4.2261500000", \
                        "0.3271480000, 0.3586710000, 0.4329400000, 0.6072430000, 1.0149700000, 1.9709200000, 4.2261400000", \
                        "0.3270760000, 0.3586000000, 0.4328810000, 0.6072060000, 1.0149500000, 1.9709200000, 4.2261300000", \
                        "0.3266250000, 0.3581860000, 0.4325260000, 0.6069270000, 1.0147800000, 1.9708300000, 4.2261000000", \
                        "0.3229650000, 0.3542840000, 0.4291110000, 0.6055980000, 1.0140500000, 1.9704900000, 4.2259600000", \
                        "0.4240300000, 0.4481840000, 0.5051600000, 0.6489990000, 1.0201500000, 1.9691400000, 4.2254900000", \
                        "0.7731550000, 0.8107990000, 0.8916890000, 1.0558800000, 1.3691100000, 2.1053900000, 4.2232500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0866790000, 0.0963460000, 0.1190990000, 0.1727490000, 0.2998300000, 0.6014330000, 1.3164600000", \
                        "0.0866757000, 0.0963354000, 0.1190860000, 0.1727400000, 0.2998280000, 0.6014400000, 1.3164600000", \
                        "0.0866332000, 0.0963085000, 0.1190690000, 0.1727240000, 0.2998260000, 0.6014440000, 1.3164600000", \
                        "0.0868048000, 0.0963502000, 0.1188850000, 0.1726230000, 0.2998240000, 0.6014460000, 1.3164600000", \
                        "0.1055050000, 0.1153030000, 0.1379290000, 0.1894880000, 0.3091160000, 0.6028160000, 1.3164800000", \
                        "0.1751310000, 0.1870850000, 0.2138020000, 0.2711520000, 0.3946570000, 0.6702960000, 1.3381200000", \
                        "0.3655090000, 0.3851320000, 0.4276740000, 0.5129930000, 0.6708870000, 0.9661570000, 1.6002900000");
                }
            }
        }
    }
}
