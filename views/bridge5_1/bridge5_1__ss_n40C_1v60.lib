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
            capacitance : 0.0023850031;
            rise_capacitance : 0.0023909938;
            fall_capacitance : 0.0023790125;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0004553536, 0.0004714576, 0.0004889120, 0.0005187776, 0.0005727376, 0.0006497456, 0.0007385808");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0022159200, 0.0022305440, 0.0022316480, 0.0022286880, 0.0022227200, 0.0022170880, 0.0022130880");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0022048969;
            rise_capacitance : 0.0022185625;
            fall_capacitance : 0.0021912312;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0017278080, -0.0017161280, -0.0017121600, -0.0017115840, -0.0017110080, -0.0017106720, -0.0017103840");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0016869440, 0.0017021120, 0.0017058240, 0.0017078240, 0.0017083840, 0.0017087360, 0.0017087680");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0037485000;
            rise_capacitance : 0.0037757187;
            fall_capacitance : 0.0037212812;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0035133760, -0.0035100160, -0.0035089440, -0.0035111680, -0.0035108000, -0.0035094080, -0.0035095520");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0035031520, 0.0035069440, 0.0035078240, 0.0035072320, 0.0035072480, 0.0035069440, 0.0035067040");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0035627094;
            rise_capacitance : 0.0035697625;
            fall_capacitance : 0.0035556562;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0017088320, -0.0017044960, -0.0016956000, -0.0016761760, -0.0016342560, -0.0015724128, -0.0015001904");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0039081600, 0.0039107360, 0.0039102240, 0.0039073920, 0.0039037920, 0.0039014720, 0.0038981600");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("E") {
            direction : "input";
            capacitance : 0.0036660281;
            rise_capacitance : 0.0036776000;
            fall_capacitance : 0.0036544562;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0033906400, -0.0033885600, -0.0033879040, -0.0033901440, -0.0033908640, -0.0033886240, -0.0033887680");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0033824800, 0.0033859840, 0.0033867680, 0.0033850080, 0.0033843040, 0.0033850080, 0.0033856480");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A & B) | (A & C & E) | (D & E) | (B & C & D))";
            max_capacitance : 0.0115401377;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0260313600, 0.0268775488, 0.0288507840, 0.0333680256, 0.0435029120, 0.0749915200, 0.1406835200", \
                        "0.0260835200, 0.0269437888, 0.0289483840, 0.0335377856, 0.0438125120, 0.0749705600, 0.1406883200", \
                        "0.0261712000, 0.0270509888, 0.0291051840, 0.0338273856, 0.0443979520, 0.0750416000, 0.1407283200", \
                        "0.0263888000, 0.0272836288, 0.0293896640, 0.0342969856, 0.0454483520, 0.0698672000, 0.1408995200", \
                        "0.0267160000, 0.0276089088, 0.0297223040, 0.0347190656, 0.0464326720, 0.0730616000, 0.1305331200", \
                        "0.0271766400, 0.0280610688, 0.0301559040, 0.0351165056, 0.0468627520, 0.0746148800, 0.1385555200", \
                        "0.0277052800, 0.0285852288, 0.0306709440, 0.0356121856, 0.0473134720, 0.0750235200, 0.1406355200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("-0.0014925648, -0.0023702768, -0.0044507024, -0.0093799984, -0.0210530944, -0.0487204896, -0.1142383040", \
                        "-0.0015253888, -0.0024015792, -0.0044784432, -0.0094004960, -0.0210652736, -0.0487058976, -0.1141840592", \
                        "-0.0015934304, -0.0024679600, -0.0045409888, -0.0094574224, -0.0211153584, -0.0487486912, -0.1142351072", \
                        "-0.0016979264, -0.0025682288, -0.0046333008, -0.0095363872, -0.0211773936, -0.0487957024, -0.1142703264", \
                        "-0.0018479632, -0.0027149856, -0.0047721344, -0.0096578928, -0.0212703872, -0.0488567328, -0.1143064064", \
                        "-0.0019998848, -0.0028687072, -0.0049282288, -0.0098139008, -0.0214128800, -0.0489638800, -0.1143711664", \
                        "-0.0020994592, -0.0029711120, -0.0050372384, -0.0099355536, -0.0215530640, -0.0491104128, -0.1144892272");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.4520030000, 0.4894260000, 0.5771760000, 0.7824100000, 1.2635200000, 2.4013700000, 5.0770100000", \
                        "0.4606470000, 0.4983210000, 0.5866350000, 0.7928860000, 1.2751900000, 2.4133400000, 5.0878600000", \
                        "0.4861600000, 0.5239010000, 0.6125110000, 0.8196640000, 1.3036500000, 2.4443100000, 5.1196200000", \
                        "0.5653040000, 0.6027450000, 0.6908330000, 0.8975260000, 1.3821500000, 2.5197800000, 5.2044400000", \
                        "0.7832520000, 0.8203440000, 0.9076710000, 1.1130000000, 1.5956300000, 2.7327300000, 5.4147900000", \
                        "1.3606700000, 1.4000400000, 1.4902500000, 1.6948100000, 2.1756400000, 3.3094800000, 5.9892400000", \
                        "2.7929100000, 2.8462600000, 2.9657900000, 3.2242200000, 3.7660300000, 4.9139100000, 7.5911600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0835004000, 0.0916427000, 0.1105230000, 0.1539770000, 0.2541090000, 0.4873010000, 1.0362300000", \
                        "0.0908170000, 0.0989640000, 0.1178580000, 0.1613470000, 0.2615680000, 0.4949040000, 1.0434400000", \
                        "0.1122410000, 0.1203780000, 0.1392590000, 0.1827580000, 0.2830420000, 0.5165670000, 1.0657300000", \
                        "0.1753670000, 0.1831610000, 0.2008160000, 0.2435220000, 0.3436650000, 0.5772660000, 1.1267300000", \
                        "0.3073000000, 0.3202800000, 0.3485960000, 0.4065020000, 0.5164160000, 0.7483440000, 1.2975500000", \
                        "0.5288330000, 0.5517810000, 0.6016900000, 0.7027240000, 0.8904600000, 1.2143300000, 1.7809900000", \
                        "0.8583810000, 0.9016770000, 0.9951940000, 1.1822600000, 1.5224200000, 2.0909400000, 2.9971200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.4021890000, 0.4498180000, 0.5625080000, 0.8283540000, 1.4522500000, 2.9196500000, 6.3363600000", \
                        "0.4023470000, 0.4499790000, 0.5626750000, 0.8285350000, 1.4524200000, 2.9197500000, 6.3364300000", \
                        "0.4027360000, 0.4503950000, 0.5631170000, 0.8289900000, 1.4528700000, 2.9200000000, 6.3366200000", \
                        "0.4035470000, 0.4512500000, 0.5640610000, 0.8300750000, 1.4540000000, 2.9153400000, 6.3371300000", \
                        "0.4048740000, 0.4525980000, 0.5655510000, 0.8319990000, 1.4563000000, 2.9173700000, 6.3311000000", \
                        "0.4448530000, 0.4887830000, 0.5940710000, 0.8478470000, 1.4602700000, 2.9211900000, 6.3346800000", \
                        "0.6432220000, 0.6895760000, 0.7965710000, 1.0410500000, 1.5948900000, 2.9631400000, 6.3412200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0846576000, 0.0944699000, 0.1175700000, 0.1718450000, 0.2995730000, 0.6014190000, 1.3164500000", \
                        "0.0845697000, 0.0943913000, 0.1175130000, 0.1718180000, 0.2995660000, 0.6014230000, 1.3164500000", \
                        "0.0833237000, 0.0934902000, 0.1170320000, 0.1716320000, 0.2995300000, 0.6014160000, 1.3164600000", \
                        "0.0883198000, 0.0970585000, 0.1182080000, 0.1702130000, 0.2988830000, 0.6014080000, 1.3164500000", \
                        "0.1406080000, 0.1512270000, 0.1743300000, 0.2221230000, 0.3255290000, 0.6030980000, 1.3164800000", \
                        "0.2597920000, 0.2772550000, 0.3141770000, 0.3863480000, 0.5183280000, 0.7590930000, 1.3560200000", \
                        "0.5265780000, 0.5579730000, 0.6231350000, 0.7462800000, 0.9590340000, 1.3110300000, 1.9124600000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0262588800, 0.0270933888, 0.0290451840, 0.0335299456, 0.0436093120, 0.0751939200, 0.1409187200", \
                        "0.0262944000, 0.0271418688, 0.0291200640, 0.0336654656, 0.0438733120, 0.0751153600, 0.1408003200", \
                        "0.0264419200, 0.0273089088, 0.0293360640, 0.0340064256, 0.0444918720, 0.0751868800, 0.1408467200", \
                        "0.0267539200, 0.0276409088, 0.0297287040, 0.0345949056, 0.0456598720, 0.0699204800, 0.1410611200", \
                        "0.0271465600, 0.0280367488, 0.0301435840, 0.0351237056, 0.0467976320, 0.0733112000, 0.1305027200", \
                        "0.0276460800, 0.0285297088, 0.0306219840, 0.0355769856, 0.0473096320, 0.0750284800, 0.1388403200", \
                        "0.0281963200, 0.0290753088, 0.0311595840, 0.0360985856, 0.0477953920, 0.0754952000, 0.1410819200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("-0.0014644624, -0.0023421568, -0.0044229040, -0.0093513728, -0.0210252352, -0.0486917120, -0.1142103872", \
                        "-0.0014974848, -0.0023739216, -0.0044513904, -0.0093740576, -0.0210393408, -0.0486798560, -0.1141586800", \
                        "-0.0015570256, -0.0024327216, -0.0045078272, -0.0094271744, -0.0210879424, -0.0487231184, -0.1142104384", \
                        "-0.0016358272, -0.0025086448, -0.0045785760, -0.0094891600, -0.0211389536, -0.0487642496, -0.1142430976", \
                        "-0.0017418704, -0.0026121152, -0.0046759888, -0.0095742624, -0.0212045936, -0.0488086352, -0.1142706736", \
                        "-0.0018504448, -0.0027214752, -0.0047862560, -0.0096830288, -0.0213022256, -0.0488809840, -0.1143144240", \
                        "-0.0019283424, -0.0028006848, -0.0048693744, -0.0097734832, -0.0214026784, -0.0489824848, -0.1143938576");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.4628780000, 0.5002360000, 0.5880200000, 0.7937780000, 1.2765900000, 2.4171800000, 5.1026900000", \
                        "0.4706530000, 0.5081870000, 0.5962810000, 0.8024790000, 1.2857200000, 2.4270300000, 5.1088600000", \
                        "0.4981230000, 0.5357550000, 0.6241060000, 0.8308620000, 1.3149400000, 2.4579900000, 5.1407800000", \
                        "0.5801850000, 0.6176680000, 0.7057770000, 0.9123730000, 1.3968400000, 2.5357200000, 5.2269800000", \
                        "0.7999700000, 0.8372770000, 0.9250150000, 1.1309300000, 1.6144100000, 2.7530700000, 5.4405200000", \
                        "1.3794000000, 1.4186700000, 1.5086800000, 1.7141600000, 2.1966300000, 3.3335600000, 6.0197800000", \
                        "2.8199200000, 2.8725300000, 2.9909500000, 3.2479000000, 3.7885500000, 4.9388600000, 7.6240400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.1255670000, 0.1340480000, 0.1536650000, 0.1986810000, 0.3023500000, 0.5440900000, 1.1133500000", \
                        "0.1341040000, 0.1425970000, 0.1622330000, 0.2072840000, 0.3110310000, 0.5528060000, 1.1213800000", \
                        "0.1559880000, 0.1644930000, 0.1841480000, 0.2292370000, 0.3330590000, 0.5750930000, 1.1445000000", \
                        "0.2094590000, 0.2179620000, 0.2376390000, 0.2827890000, 0.3867000000, 0.6288310000, 1.1986000000", \
                        "0.3320750000, 0.3421290000, 0.3648810000, 0.4149940000, 0.5234720000, 0.7660300000, 1.3360000000", \
                        "0.5818900000, 0.5976450000, 0.6323020000, 0.7043020000, 0.8463370000, 1.1279300000, 1.7128900000", \
                        "1.0257000000, 1.0560600000, 1.1225500000, 1.2575800000, 1.5077900000, 1.9359400000, 2.6781000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.4160720000, 0.4638920000, 0.5770000000, 0.8438510000, 1.4700100000, 2.9419900000, 6.3678200000", \
                        "0.4162300000, 0.4640520000, 0.5771650000, 0.8440180000, 1.4701700000, 2.9420800000, 6.3679100000", \
                        "0.4166470000, 0.4644770000, 0.5776160000, 0.8444740000, 1.4706300000, 2.9423400000, 6.3680700000", \
                        "0.4175230000, 0.4653880000, 0.5785920000, 0.8455760000, 1.4717400000, 2.9376100000, 6.3685800000", \
                        "0.4188550000, 0.4667690000, 0.5801430000, 0.8475170000, 1.4740700000, 2.9397200000, 6.3626700000", \
                        "0.4559220000, 0.5002560000, 0.6064360000, 0.8620900000, 1.4779000000, 2.9435700000, 6.3662500000", \
                        "0.6509760000, 0.6975900000, 0.8049550000, 1.0507000000, 1.6084900000, 2.9841100000, 6.3725200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0892704000, 0.0993026000, 0.1229170000, 0.1785950000, 0.3104690000, 0.6234270000, 1.3652600000", \
                        "0.0892799000, 0.0993087000, 0.1229250000, 0.1786040000, 0.3104680000, 0.6234270000, 1.3652700000", \
                        "0.0892388000, 0.0992766000, 0.1229080000, 0.1785930000, 0.3104720000, 0.6234310000, 1.3652700000", \
                        "0.0898871000, 0.0997811000, 0.1231260000, 0.1785520000, 0.3104880000, 0.6234390000, 1.3652700000", \
                        "0.1091560000, 0.1192470000, 0.1425800000, 0.1958570000, 0.3201550000, 0.6249720000, 1.3652900000", \
                        "0.1810790000, 0.1931760000, 0.2202770000, 0.2789250000, 0.4056350000, 0.6908290000, 1.3860600000", \
                        "0.3762700000, 0.3959710000, 0.4386970000, 0.5244900000, 0.6833020000, 0.9838770000, 1.6400800000");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0228752000, 0.0237055488, 0.0256490240, 0.0301318656, 0.0402520320, 0.0712097600, 0.1368371200", \
                        "0.0229771200, 0.0238205888, 0.0257915840, 0.0303302656, 0.0405539520, 0.0712636800, 0.1369011200", \
                        "0.0231275200, 0.0239948288, 0.0260218240, 0.0306925056, 0.0411941120, 0.0713737600, 0.1369891200", \
                        "0.0233268800, 0.0242156288, 0.0263075840, 0.0311833856, 0.0422752320, 0.0666081600, 0.1371267200", \
                        "0.0235513600, 0.0244420288, 0.0265493440, 0.0315296256, 0.0432057920, 0.0697579200, 0.1270675200", \
                        "0.0238443200, 0.0247281088, 0.0268213440, 0.0317768256, 0.0435080320, 0.0712187200, 0.1350259200", \
                        "0.0241696000, 0.0250506688, 0.0271370240, 0.0320773056, 0.0437760320, 0.0714731200, 0.1370515200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("-0.0014973040, -0.0023739648, -0.0044508096, -0.0093737008, -0.0210397168, -0.0486577296, -0.1140934480", \
                        "-0.0015068576, -0.0023824128, -0.0044578864, -0.0093779024, -0.0210401232, -0.0487100352, -0.1141840128", \
                        "-0.0015431792, -0.0024150560, -0.0044833632, -0.0093929456, -0.0210436912, -0.0486829984, -0.1141958256", \
                        "-0.0016937632, -0.0025566176, -0.0046069840, -0.0094860656, -0.0210986848, -0.0486936512, -0.1141618688", \
                        "-0.0020515408, -0.0029036976, -0.0049296576, -0.0097593392, -0.0212951728, -0.0488077056, -0.1142074352", \
                        "-0.0025491200, -0.0034010592, -0.0054232960, -0.0102328224, -0.0217025488, -0.0490943184, -0.1143689584", \
                        "-0.0029317440, -0.0037935872, -0.0058369440, -0.0106848224, -0.0221970560, -0.0495690560, -0.1147180256");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.4272910000, 0.4638850000, 0.5500540000, 0.7527730000, 1.2309000000, 2.3677000000, 5.0460500000", \
                        "0.4374490000, 0.4743460000, 0.5610530000, 0.7645540000, 1.2434500000, 2.3796500000, 5.0567300000", \
                        "0.4652960000, 0.5025310000, 0.5899590000, 0.7947550000, 1.2753000000, 2.4135300000, 5.0912200000", \
                        "0.5441930000, 0.5813990000, 0.6689090000, 0.8743030000, 1.3564400000, 2.4914400000, 5.1776100000", \
                        "0.7648380000, 0.8018700000, 0.8889810000, 1.0936700000, 1.5750900000, 2.7106500000, 5.3935100000", \
                        "1.3741200000, 1.4144900000, 1.5056400000, 1.7110100000, 2.1922700000, 3.3264200000, 6.0087500000", \
                        "2.8707000000, 2.9331800000, 3.0698200000, 3.3527000000, 3.9124300000, 5.0616400000, 7.7449100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.1191810000, 0.1276450000, 0.1472240000, 0.1921990000, 0.2958310000, 0.5370670000, 1.1072600000", \
                        "0.1281250000, 0.1366060000, 0.1562180000, 0.2012620000, 0.3050280000, 0.5458090000, 1.1140500000", \
                        "0.1508750000, 0.1593950000, 0.1790980000, 0.2242750000, 0.3282110000, 0.5698990000, 1.1379100000", \
                        "0.2082110000, 0.2167520000, 0.2365510000, 0.2820080000, 0.3863620000, 0.6288360000, 1.1984300000", \
                        "0.3451580000, 0.3564270000, 0.3814100000, 0.4345820000, 0.5449420000, 0.7887640000, 1.3596200000", \
                        "0.6034460000, 0.6230400000, 0.6660210000, 0.7540280000, 0.9203870000, 1.2212600000, 1.8086500000", \
                        "1.0375300000, 1.0748500000, 1.1561300000, 1.3207000000, 1.6239600000, 2.1357100000, 2.9646000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.4051320000, 0.4525420000, 0.5647550000, 0.8298650000, 1.4538500000, 2.9180500000, 6.3390700000", \
                        "0.4060940000, 0.4535100000, 0.5657440000, 0.8308180000, 1.4546900000, 2.9186900000, 6.3396400000", \
                        "0.4074880000, 0.4549300000, 0.5671870000, 0.8322850000, 1.4560500000, 2.9202500000, 6.3407500000", \
                        "0.4091970000, 0.4566510000, 0.5689190000, 0.8340350000, 1.4577400000, 2.9203100000, 6.3423900000", \
                        "0.4118800000, 0.4592780000, 0.5714410000, 0.8363920000, 1.4597000000, 2.9218700000, 6.3419400000", \
                        "0.4716870000, 0.5129820000, 0.6129670000, 0.8582940000, 1.4633600000, 2.9240300000, 6.3431000000", \
                        "0.7693310000, 0.8128700000, 0.9119330000, 1.1325300000, 1.6359700000, 2.9645700000, 6.3453400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0886966000, 0.0987645000, 0.1224830000, 0.1783380000, 0.3103930000, 0.6235040000, 1.3653600000", \
                        "0.0886996000, 0.0987700000, 0.1224820000, 0.1783390000, 0.3103910000, 0.6234750000, 1.3653800000", \
                        "0.0886319000, 0.0987112000, 0.1224370000, 0.1783170000, 0.3103860000, 0.6234980000, 1.3653700000", \
                        "0.0892859000, 0.0991143000, 0.1224140000, 0.1780000000, 0.3103600000, 0.6234330000, 1.3654300000", \
                        "0.1190990000, 0.1290390000, 0.1516760000, 0.2023880000, 0.3220900000, 0.6243860000, 1.3652900000", \
                        "0.2128980000, 0.2271210000, 0.2582210000, 0.3219950000, 0.4483270000, 0.7126620000, 1.3858600000", \
                        "0.4304520000, 0.4550990000, 0.5078890000, 0.6116370000, 0.7982180000, 1.1229100000, 1.7442300000");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0175038400, 0.0183714688, 0.0203869440, 0.0250118656, 0.0354273920, 0.0652985600, 0.1307891200", \
                        "0.0173928000, 0.0182849088, 0.0203487040, 0.0250597056, 0.0356123520, 0.0653192000, 0.1308755200", \
                        "0.0171859200, 0.0181036288, 0.0202319040, 0.0250945856, 0.0359585920, 0.0596840000, 0.1308851200", \
                        "0.0170315200, 0.0179546688, 0.0201192640, 0.0251353856, 0.0365275520, 0.0614569600, 0.1309267200", \
                        "0.0170920000, 0.0179999488, 0.0201426240, 0.0251846656, 0.0369739520, 0.0638451200, 0.1219027200", \
                        "0.0173430400, 0.0182346688, 0.0203426240, 0.0253243456, 0.0370933120, 0.0648564800, 0.1288947200", \
                        "0.0176080000, 0.0184911488, 0.0205802240, 0.0255286656, 0.0372379520, 0.0649534400, 0.1305459200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("-0.0014502912, -0.0023202432, -0.0043865216, -0.0092974128, -0.0209514848, -0.0485752032, -0.1140283520", \
                        "-0.0014747824, -0.0023404912, -0.0043986848, -0.0092958592, -0.0209365008, -0.0485640160, -0.1140686672", \
                        "-0.0015471072, -0.0024077920, -0.0044541120, -0.0093288352, -0.0209398128, -0.0485364704, -0.1140058784", \
                        "-0.0017554624, -0.0026081488, -0.0046367680, -0.0094757808, -0.0210323104, -0.0485736896, -0.1139981904", \
                        "-0.0021742304, -0.0030201200, -0.0050314736, -0.0098290272, -0.0213051648, -0.0487415600, -0.1140778752", \
                        "-0.0026818240, -0.0035332512, -0.0055537120, -0.0103560224, -0.0217989120, -0.0491246528, -0.1143098784", \
                        "-0.0030344160, -0.0038966912, -0.0059410880, -0.0107913184, -0.0223074560, -0.0496726560, -0.1147671568");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.2568070000, 0.2921160000, 0.3757530000, 0.5744090000, 1.0471900000, 2.1718700000, 4.8435800000", \
                        "0.2603990000, 0.2963320000, 0.3812030000, 0.5818160000, 1.0567600000, 2.1820200000, 4.8539300000", \
                        "0.2778200000, 0.3140650000, 0.3999560000, 0.6029650000, 1.0814800000, 2.2110300000, 4.8828800000", \
                        "0.3485840000, 0.3840820000, 0.4691340000, 0.6721430000, 1.1531700000, 2.2871400000, 4.9643800000", \
                        "0.5779500000, 0.6107990000, 0.6918590000, 0.8902250000, 1.3675800000, 2.5016500000, 5.1837300000", \
                        "1.2117200000, 1.2527500000, 1.3426300000, 1.5300000000, 1.9934000000, 3.1191700000, 5.7980100000", \
                        "2.6221600000, 2.6951000000, 2.8533300000, 3.1722400000, 3.7636500000, 4.8822800000, 7.5470200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0950723000, 0.1035710000, 0.1232230000, 0.1683140000, 0.2720860000, 0.5138130000, 1.0830600000", \
                        "0.1032070000, 0.1117600000, 0.1315390000, 0.1768490000, 0.2808990000, 0.5228300000, 1.0916300000", \
                        "0.1253900000, 0.1339710000, 0.1538280000, 0.1993450000, 0.3037550000, 0.5461940000, 1.1157000000", \
                        "0.1875170000, 0.1954460000, 0.2146680000, 0.2599410000, 0.3646500000, 0.6075830000, 1.1777300000", \
                        "0.3233970000, 0.3365020000, 0.3651210000, 0.4237600000, 0.5353920000, 0.7776920000, 1.3482100000", \
                        "0.5482720000, 0.5714780000, 0.6220110000, 0.7245590000, 0.9153900000, 1.2448700000, 1.8291100000", \
                        "0.8818780000, 0.9255450000, 1.0199600000, 1.2092700000, 1.5543300000, 2.1323700000, 3.0548500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.3650240000, 0.4157480000, 0.5341320000, 0.8081930000, 1.4411200000, 2.9099600000, 6.3347200000", \
                        "0.3624310000, 0.4137220000, 0.5329580000, 0.8078190000, 1.4410800000, 2.9099600000, 6.3347200000", \
                        "0.3566870000, 0.4089070000, 0.5298330000, 0.8065500000, 1.4407800000, 2.9098400000, 6.3346800000", \
                        "0.3443150000, 0.3980830000, 0.5222360000, 0.8029860000, 1.4396100000, 2.9095100000, 6.3345700000", \
                        "0.3462330000, 0.3928060000, 0.5064640000, 0.7860700000, 1.4348300000, 2.9079300000, 6.3339200000", \
                        "0.4858160000, 0.5229460000, 0.6044760000, 0.8259230000, 1.4168200000, 2.9008200000, 6.3316900000", \
                        "0.8893380000, 0.9375630000, 1.0421600000, 1.2569400000, 1.7100300000, 2.9484800000, 6.3216300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0873716000, 0.0975532000, 0.1215080000, 0.1777760000, 0.3102440000, 0.6234090000, 1.3652500000", \
                        "0.0874577000, 0.0976295000, 0.1215670000, 0.1778070000, 0.3102530000, 0.6234170000, 1.3652600000", \
                        "0.0871131000, 0.0973585000, 0.1213950000, 0.1777360000, 0.3102360000, 0.6234210000, 1.3652700000", \
                        "0.0884514000, 0.0978533000, 0.1205460000, 0.1758350000, 0.3098890000, 0.6234070000, 1.3652700000", \
                        "0.1371560000, 0.1479760000, 0.1716590000, 0.2210330000, 0.3304860000, 0.6236270000, 1.3652900000", \
                        "0.2548300000, 0.2724850000, 0.3098820000, 0.3833810000, 0.5187080000, 0.7681870000, 1.3977400000", \
                        "0.5200630000, 0.5519220000, 0.6181190000, 0.7436730000, 0.9608900000, 1.3212000000, 1.9399700000");
                }
            }
            internal_power () {
                related_pin : "E";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0219569600, 0.0228514688, 0.0249587840, 0.0299201856, 0.0415969920, 0.0690339200, 0.1335731200", \
                        "0.0219310400, 0.0228372288, 0.0249658240, 0.0299577856, 0.0416672320, 0.0691347200, 0.1336835200", \
                        "0.0218913600, 0.0228031488, 0.0249472640, 0.0299729856, 0.0417411520, 0.0692964800, 0.1339395200", \
                        "0.0218969600, 0.0228002688, 0.0249309440, 0.0299528256, 0.0417587520, 0.0694512000, 0.1343379200", \
                        "0.0220161600, 0.0229090688, 0.0250163840, 0.0299966656, 0.0417641920, 0.0695409600, 0.1348739200", \
                        "0.0222051200, 0.0230893888, 0.0251826240, 0.0301358656, 0.0418558720, 0.0695872000, 0.1351907200", \
                        "0.0224084800, 0.0232882688, 0.0253738240, 0.0303129856, 0.0420056320, 0.0696940800, 0.1352627200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("-0.0014296720, -0.0023008432, -0.0043700976, -0.0092825312, -0.0209390752, -0.0485624832, -0.1140126624", \
                        "-0.0014424688, -0.0023101392, -0.0043717040, -0.0092725744, -0.0209168000, -0.0485462800, -0.1140462384", \
                        "-0.0014983872, -0.0023614352, -0.0044121488, -0.0092933152, -0.0209107760, -0.0485115824, -0.1139828640", \
                        "-0.0016804752, -0.0025360224, -0.0045703392, -0.0094191552, -0.0209875952, -0.0485398112, -0.1139702064", \
                        "-0.0020622800, -0.0029109952, -0.0049285456, -0.0097379968, -0.0212326064, -0.0486889472, -0.1140399264", \
                        "-0.0025376320, -0.0033908192, -0.0054155200, -0.0102265504, -0.0216858144, -0.0490371104, -0.1142492656", \
                        "-0.0028778560, -0.0037408192, -0.0057869120, -0.0106419104, -0.0221657280, -0.0495466400, -0.1146680480");
                }
            }
            timing () {
                related_pin : "E";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.3285580000, 0.3533300000, 0.4111500000, 0.5457450000, 0.8600260000, 1.5983100000, 3.3412900000", \
                        "0.3373230000, 0.3623940000, 0.4207760000, 0.5561730000, 0.8711710000, 1.6098400000, 3.3523500000", \
                        "0.3643330000, 0.3895700000, 0.4483750000, 0.5846490000, 0.9009320000, 1.6409500000, 3.3847200000", \
                        "0.4446120000, 0.4696510000, 0.5281770000, 0.6643860000, 0.9813050000, 1.7226400000, 3.4680700000", \
                        "0.6756120000, 0.7003480000, 0.7582200000, 0.8933400000, 1.2091700000, 1.9503700000, 3.6970000000", \
                        "1.3198600000, 1.3482000000, 1.4109900000, 1.5447800000, 1.8579200000, 2.5967200000, 4.3421300000", \
                        "2.8111200000, 2.8618800000, 2.9736400000, 3.2051900000, 3.6451500000, 4.4289100000, 6.1680400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.1310900000, 0.1393950000, 0.1585260000, 0.2021950000, 0.3024350000, 0.5358360000, 1.0852700000", \
                        "0.1403930000, 0.1487500000, 0.1679840000, 0.2118460000, 0.3122970000, 0.5457090000, 1.0943000000", \
                        "0.1628080000, 0.1711970000, 0.1905190000, 0.2345750000, 0.3353630000, 0.5693260000, 1.1188500000", \
                        "0.2158670000, 0.2242730000, 0.2436710000, 0.2879520000, 0.3891200000, 0.6235230000, 1.1736900000", \
                        "0.3385340000, 0.3485220000, 0.3710640000, 0.4205190000, 0.5267480000, 0.7620430000, 1.3129100000", \
                        "0.5896660000, 0.6053080000, 0.6397520000, 0.7112830000, 0.8520030000, 1.1283900000, 1.6962300000", \
                        "1.0374000000, 1.0675700000, 1.1332800000, 1.2672300000, 1.5158800000, 1.9413900000, 2.6726100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.3271710000, 0.3587040000, 0.4329610000, 0.6072540000, 1.0149800000, 1.9709400000, 4.2261700000", \
                        "0.3271640000, 0.3587050000, 0.4329730000, 0.6072710000, 1.0150000000, 1.9709500000, 4.2261600000", \
                        "0.3270910000, 0.3586260000, 0.4329150000, 0.6072330000, 1.0149800000, 1.9709400000, 4.2261600000", \
                        "0.3266360000, 0.3582130000, 0.4325500000, 0.6069540000, 1.0148000000, 1.9708600000, 4.2261200000", \
                        "0.3229650000, 0.3543110000, 0.4291480000, 0.6056240000, 1.0140800000, 1.9705100000, 4.2259800000", \
                        "0.4240810000, 0.4482340000, 0.5052000000, 0.6490320000, 1.0201900000, 1.9691600000, 4.2255100000", \
                        "0.7731560000, 0.8108000000, 0.8916880000, 1.0558700000, 1.3691100000, 2.1054000000, 4.2232700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011847900, 0.0028074500, 0.0066524800, 0.0157636000, 0.0373530000, 0.0885110000");
                    values("0.0866812000, 0.0963472000, 0.1191000000, 0.1727470000, 0.2998250000, 0.6014270000, 1.3164500000", \
                        "0.0866773000, 0.0963361000, 0.1190870000, 0.1727390000, 0.2998240000, 0.6014340000, 1.3164600000", \
                        "0.0866347000, 0.0963090000, 0.1190690000, 0.1727250000, 0.2998220000, 0.6014380000, 1.3164600000", \
                        "0.0868032000, 0.0963474000, 0.1188830000, 0.1726230000, 0.2998240000, 0.6014420000, 1.3164600000", \
                        "0.1055040000, 0.1153010000, 0.1379270000, 0.1894870000, 0.3091150000, 0.6028150000, 1.3164800000", \
                        "0.1751320000, 0.1870850000, 0.2138010000, 0.2711510000, 0.3946570000, 0.6702960000, 1.3381200000", \
                        "0.3655130000, 0.3851380000, 0.4276740000, 0.5129930000, 0.6708880000, 0.9661570000, 1.6002900000");
                }
            }
        }
    }
}
