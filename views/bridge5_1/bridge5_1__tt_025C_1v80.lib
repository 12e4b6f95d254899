/* bridge5_1 at tt_025C_1v80: written by tcl/char.tcl from ngspice runs on bridge5_1.rc.spice (bridge5_1); do not edit. */
library ("dulab_bridge5_1__tt_025C_1v80") {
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
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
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
            value : 3.651863e-05;
            when : "!A&!B&!C&!D&!E";
        }
        leakage_power () {
            value : 2.354676e-04;
            when : "!A&!B&!C&!D&E";
        }
        leakage_power () {
            value : 1.771996e-04;
            when : "!A&!B&!C&D&!E";
        }
        leakage_power () {
            value : 1.082749e-02;
            when : "!A&!B&!C&D&E";
        }
        leakage_power () {
            value : 3.651957e-05;
            when : "!A&!B&C&!D&!E";
        }
        leakage_power () {
            value : 4.085547e-04;
            when : "!A&!B&C&!D&E";
        }
        leakage_power () {
            value : 3.068218e-04;
            when : "!A&!B&C&D&!E";
        }
        leakage_power () {
            value : 1.081343e-02;
            when : "!A&!B&C&D&E";
        }
        leakage_power () {
            value : 2.348809e-04;
            when : "!A&B&!C&!D&!E";
        }
        leakage_power () {
            value : 4.085547e-04;
            when : "!A&B&!C&!D&E";
        }
        leakage_power () {
            value : 5.114622e-04;
            when : "!A&B&!C&D&!E";
        }
        leakage_power () {
            value : 1.081359e-02;
            when : "!A&B&!C&D&E";
        }
        leakage_power () {
            value : 4.085547e-04;
            when : "!A&B&C&!D&!E";
        }
        leakage_power () {
            value : 4.085547e-04;
            when : "!A&B&C&!D&E";
        }
        leakage_power () {
            value : 5.743064e-03;
            when : "!A&B&C&D&!E";
        }
        leakage_power () {
            value : 1.080638e-02;
            when : "!A&B&C&D&E";
        }
        leakage_power () {
            value : 1.773324e-04;
            when : "A&!B&!C&!D&!E";
        }
        leakage_power () {
            value : 5.123071e-04;
            when : "A&!B&!C&!D&E";
        }
        leakage_power () {
            value : 3.161602e-04;
            when : "A&!B&!C&D&!E";
        }
        leakage_power () {
            value : 1.081354e-02;
            when : "A&!B&!C&D&E";
        }
        leakage_power () {
            value : 3.068362e-04;
            when : "A&!B&C&!D&!E";
        }
        leakage_power () {
            value : 5.743154e-03;
            when : "A&!B&C&!D&E";
        }
        leakage_power () {
            value : 3.161602e-04;
            when : "A&!B&C&D&!E";
        }
        leakage_power () {
            value : 1.080641e-02;
            when : "A&!B&C&D&E";
        }
        leakage_power () {
            value : 2.672807e-04;
            when : "A&B&!C&!D&!E";
        }
        leakage_power () {
            value : 5.762556e-03;
            when : "A&B&!C&!D&E";
        }
        leakage_power () {
            value : 5.762502e-03;
            when : "A&B&!C&D&!E";
        }
        leakage_power () {
            value : 1.079964e-02;
            when : "A&B&!C&D&E";
        }
        leakage_power () {
            value : 6.650620e-04;
            when : "A&B&C&!D&!E";
        }
        leakage_power () {
            value : 5.732210e-03;
            when : "A&B&C&!D&E";
        }
        leakage_power () {
            value : 5.732205e-03;
            when : "A&B&C&D&!E";
        }
        leakage_power () {
            value : 1.079935e-02;
            when : "A&B&C&D&E";
        }
        area : 12.5120000000;
        cell_footprint : "dulab__bridge5";
        cell_leakage_power : 3.959055e-03;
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
            capacitance : 0.0025800583;
            rise_capacitance : 0.0025827444;
            fall_capacitance : 0.0025773722;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0004000446, -0.0003745386, -0.0003591900, -0.0003397122, -0.0003075660, -0.0002562102, -0.0001856376");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0040912020, 0.0041095440, 0.0041148360, 0.0041165280, 0.0041157360, 0.0041133420, 0.0041106600");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024137194;
            rise_capacitance : 0.0024261556;
            fall_capacitance : 0.0024012833;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0034921440, -0.0034710480, -0.0034651260, -0.0034626240, -0.0034615440, -0.0034611660, -0.0034606980");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0034263900, 0.0034467300, 0.0034530480, 0.0034561080, 0.0034576920, 0.0034583400, 0.0034588080");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0041040694;
            rise_capacitance : 0.0041189167;
            fall_capacitance : 0.0040892222;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0070124040, -0.0070098120, -0.0070096500, -0.0070098480, -0.0070101360, -0.0070104060, -0.0070107300");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0069953040, 0.0070071840, 0.0070079760, 0.0070088040, 0.0070094160, 0.0070093980, 0.0070091280");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0038756861;
            rise_capacitance : 0.0038730278;
            fall_capacitance : 0.0038783444;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0044658720, -0.0044530200, -0.0044433180, -0.0044298360, -0.0044049060, -0.0043639740, -0.0043062840");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0075029220, 0.0075153060, 0.0075167640, 0.0075172680, 0.0075169080, 0.0075152160, 0.0075130740");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("E") {
            direction : "input";
            capacitance : 0.0039844222;
            rise_capacitance : 0.0039963333;
            fall_capacitance : 0.0039725111;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0068275620, -0.0068283540, -0.0068285520, -0.0068287140, -0.0068292000, -0.0068296680, -0.0068298480");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0068183100, 0.0068259240, 0.0068270940, 0.0068278140, 0.0068283180, 0.0068283900, 0.0068281380");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A & B) | (A & C & E) | (D & E) | (B & C & D))";
            max_capacitance : 0.0340702194;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0284754600, 0.0294770826, 0.0316476468, 0.0363520188, 0.0465439860, 0.0686687760, 0.1167976080", \
                        "0.0283973400, 0.0294040026, 0.0315907668, 0.0363295188, 0.0465765660, 0.0687623760, 0.1169416080", \
                        "0.0282486600, 0.0292580226, 0.0314534268, 0.0362175588, 0.0465171660, 0.0687852360, 0.1170856080", \
                        "0.0281273400, 0.0291268026, 0.0313094268, 0.0360634788, 0.0463839660, 0.0687276360, 0.1171504080", \
                        "0.0281356200, 0.0291210426, 0.0312766668, 0.0359875188, 0.0462635460, 0.0686266560, 0.1171792080", \
                        "0.0282933000, 0.0292686426, 0.0314019468, 0.0360676188, 0.0462703860, 0.0685593360, 0.1171720080", \
                        "0.0286390800, 0.0296032626, 0.0317165868, 0.0363426588, 0.0464748660, 0.0686534760, 0.1171774080");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0109851300, 0.0100349226, 0.0079503588, 0.0033899328, -0.0066482100, -0.0286600140, -0.0768226140", \
                        "0.0109492380, 0.0100000386, 0.0079209648, 0.0033615828, -0.0066418200, -0.0286031340, -0.0768065220", \
                        "0.0108835200, 0.0099356166, 0.0078580188, 0.0033028668, -0.0066943980, -0.0286443000, -0.0768075120", \
                        "0.0108054900, 0.0098582166, 0.0077829948, 0.0032313528, -0.0067581900, -0.0286966080, -0.0768519900", \
                        "0.0107395740, 0.0097911846, 0.0077137668, 0.0031607028, -0.0068270040, -0.0287555760, -0.0768973860", \
                        "0.0108086760, 0.0098538966, 0.0077643108, 0.0031902048, -0.0068254020, -0.0287781840, -0.0769271040", \
                        "0.0114287940, 0.0104580486, 0.0083356668, 0.0036992268, -0.0064207260, -0.0285089760, -0.0767801700");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.2349980000, 0.2507510000, 0.2848170000, 0.3582230000, 0.5165730000, 0.8598320000, 1.6076400000", \
                        "0.2396410000, 0.2554990000, 0.2897970000, 0.3636390000, 0.5226070000, 0.8665740000, 1.6148600000", \
                        "0.2506230000, 0.2665160000, 0.3009390000, 0.3751430000, 0.5348150000, 0.8796800000, 1.6288900000", \
                        "0.2762830000, 0.2920680000, 0.3263380000, 0.4004640000, 0.5604790000, 0.9063150000, 1.6568600000", \
                        "0.3318990000, 0.3475120000, 0.3814450000, 0.4550190000, 0.6144540000, 0.9603390000, 1.7119400000", \
                        "0.4446400000, 0.4616240000, 0.4977900000, 0.5731740000, 0.7317560000, 1.0764900000, 1.8276700000", \
                        "0.6450600000, 0.6663030000, 0.7108250000, 0.8016340000, 0.9823120000, 1.3391600000, 2.0891800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0863569000, 0.0904935000, 0.0993283000, 0.1179230000, 0.1696450000, 0.2834430000, 0.5295280000", \
                        "0.0907973000, 0.0949442000, 0.1037910000, 0.1224170000, 0.1737120000, 0.2875980000, 0.5335760000", \
                        "0.1012650000, 0.1054240000, 0.1142810000, 0.1329330000, 0.1835250000, 0.2975220000, 0.5437420000", \
                        "0.1257210000, 0.1298540000, 0.1386900000, 0.1573390000, 0.2065940000, 0.3206950000, 0.5670990000", \
                        "0.1811880000, 0.1859130000, 0.1956990000, 0.2153560000, 0.2606060000, 0.3743810000, 0.6207980000", \
                        "0.2570080000, 0.2639690000, 0.2784680000, 0.3076660000, 0.3664260000, 0.4993690000, 0.7452890000", \
                        "0.3373720000, 0.3478440000, 0.3698910000, 0.4141530000, 0.4990990000, 0.6939850000, 1.0208900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.3094090000, 0.3303560000, 0.3760960000, 0.4755770000, 0.6908440000, 1.1566100000, 2.1697500000", \
                        "0.3096780000, 0.3306180000, 0.3763350000, 0.4757800000, 0.6909950000, 1.1567000000, 2.1698000000", \
                        "0.3102590000, 0.3311770000, 0.3768530000, 0.4762220000, 0.6913200000, 1.1569000000, 2.1699000000", \
                        "0.3114550000, 0.3323270000, 0.3779180000, 0.4771390000, 0.6920130000, 1.1573300000, 2.1701300000", \
                        "0.3149570000, 0.3352750000, 0.3802450000, 0.4788890000, 0.6933560000, 1.1582200000, 2.1706300000", \
                        "0.3436900000, 0.3623540000, 0.4037410000, 0.4958440000, 0.7011280000, 1.1598600000, 2.1715900000", \
                        "0.4410790000, 0.4584440000, 0.4966630000, 0.5810060000, 0.7660860000, 1.1934300000, 2.1758800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0940933000, 0.0987107000, 0.1088080000, 0.1346860000, 0.2046820000, 0.3572140000, 0.6904010000", \
                        "0.0934118000, 0.0981023000, 0.1083250000, 0.1346460000, 0.2046640000, 0.3572150000, 0.6904000000", \
                        "0.0906805000, 0.0955803000, 0.1064860000, 0.1344440000, 0.2045980000, 0.3571970000, 0.6904050000", \
                        "0.0930605000, 0.0973057000, 0.1067700000, 0.1330730000, 0.2039180000, 0.3571180000, 0.6904070000", \
                        "0.1210770000, 0.1249170000, 0.1330320000, 0.1522080000, 0.2128610000, 0.3569610000, 0.6903690000", \
                        "0.1830620000, 0.1882870000, 0.1992510000, 0.2213630000, 0.2818060000, 0.4041920000, 0.6999650000", \
                        "0.2937870000, 0.3016380000, 0.3180070000, 0.3504760000, 0.4274200000, 0.5764390000, 0.8425380000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0287956800, 0.0297807426, 0.0319257468, 0.0366000588, 0.0467628660, 0.0688739760, 0.1170064080", \
                        "0.0287128800, 0.0297017226, 0.0318591468, 0.0365521788, 0.0467491860, 0.0688910760, 0.1170370080", \
                        "0.0286327800, 0.0296254026, 0.0317903868, 0.0365010588, 0.0467277660, 0.0689218560, 0.1171558080", \
                        "0.0286137000, 0.0296016426, 0.0317601468, 0.0364668588, 0.0467083260, 0.0689520960, 0.1172818080", \
                        "0.0287067600, 0.0296862426, 0.0318292668, 0.0365113188, 0.0467313660, 0.0689949360, 0.1174186080", \
                        "0.0289141200, 0.0298874826, 0.0320152068, 0.0366698988, 0.0468433260, 0.0690744960, 0.1175770080", \
                        "0.0292807800, 0.0302438826, 0.0323541468, 0.0369757188, 0.0471005460, 0.0692550360, 0.1177246080");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0054972900, 0.0045399546, 0.0024402168, -0.0021541032, -0.0122396040, -0.0343094400, -0.0825659100", \
                        "0.0054286020, 0.0044718066, 0.0023768388, -0.0022123512, -0.0122678100, -0.0343056240, -0.0825952680", \
                        "0.0053332380, 0.0043787826, 0.0022875228, -0.0022958892, -0.0123430320, -0.0343675440, -0.0826232040", \
                        "0.0052252020, 0.0042737526, 0.0021888648, -0.0023838912, -0.0124182540, -0.0344313000, -0.0826845300", \
                        "0.0051008580, 0.0041513346, 0.0020715048, -0.0024906852, -0.0125064540, -0.0344961180, -0.0827294040", \
                        "0.0050098500, 0.0040576446, 0.0019739448, -0.0025930692, -0.0126054180, -0.0345781260, -0.0827863560", \
                        "0.0051271380, 0.0041674086, 0.0020662668, -0.0025298532, -0.0125846820, -0.0345958920, -0.0828173160");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.2397270000, 0.2554270000, 0.2894570000, 0.3630020000, 0.5219590000, 0.8668470000, 1.6181200000", \
                        "0.2442230000, 0.2600050000, 0.2941890000, 0.3679540000, 0.5271670000, 0.8722400000, 1.6235200000", \
                        "0.2561340000, 0.2719660000, 0.3062660000, 0.3802830000, 0.5398880000, 0.8854320000, 1.6372200000", \
                        "0.2831580000, 0.2989460000, 0.3331920000, 0.4072190000, 0.5670640000, 0.9131620000, 1.6657300000", \
                        "0.3398710000, 0.3555710000, 0.3896490000, 0.4634080000, 0.6230070000, 0.9691810000, 1.7223200000", \
                        "0.4541100000, 0.4710580000, 0.5071680000, 0.5825160000, 0.7416720000, 1.0873000000, 1.8402300000", \
                        "0.6876380000, 0.7039710000, 0.7381820000, 0.8132140000, 0.9935200000, 1.3507000000, 2.1032400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.1086840000, 0.1144030000, 0.1266510000, 0.1526720000, 0.2078820000, 0.3260000000, 0.5815850000", \
                        "0.1133300000, 0.1190470000, 0.1313070000, 0.1573330000, 0.2125390000, 0.3306360000, 0.5859810000", \
                        "0.1228830000, 0.1286170000, 0.1408980000, 0.1669750000, 0.2222560000, 0.3404950000, 0.5961010000", \
                        "0.1413010000, 0.1470510000, 0.1593680000, 0.1855110000, 0.2408870000, 0.3592290000, 0.6150590000", \
                        "0.1851340000, 0.1895470000, 0.1988970000, 0.2217480000, 0.2775990000, 0.3961350000, 0.6521080000", \
                        "0.2566070000, 0.2626190000, 0.2752340000, 0.3006570000, 0.3499380000, 0.4734340000, 0.7313410000", \
                        "0.3399440000, 0.3489420000, 0.3679690000, 0.4063100000, 0.4797330000, 0.6123720000, 0.8987000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.3181280000, 0.3390250000, 0.3847000000, 0.4842160000, 0.6999740000, 1.1675300000, 2.1851100000", \
                        "0.3183810000, 0.3392680000, 0.3849270000, 0.4844100000, 0.7001190000, 1.1676200000, 2.1851600000", \
                        "0.3189520000, 0.3398220000, 0.3854410000, 0.4848430000, 0.7004360000, 1.1678300000, 2.1852700000", \
                        "0.3201210000, 0.3409500000, 0.3864900000, 0.4857460000, 0.7011420000, 1.1682600000, 2.1855000000", \
                        "0.3232700000, 0.3436560000, 0.3886860000, 0.4874960000, 0.7025100000, 1.1691500000, 2.1860000000", \
                        "0.3504650000, 0.3692450000, 0.4108550000, 0.5034350000, 0.7097810000, 1.1707900000, 2.1869800000", \
                        "0.4476560000, 0.4622890000, 0.5008150000, 0.5856730000, 0.7727460000, 1.2031400000, 2.1910400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0943036000, 0.0988578000, 0.1088460000, 0.1406040000, 0.2128060000, 0.3710180000, 0.7175430000", \
                        "0.0942063000, 0.0987746000, 0.1087680000, 0.1406080000, 0.2128090000, 0.3710190000, 0.7175450000", \
                        "0.0935230000, 0.0981853000, 0.1083330000, 0.1405990000, 0.2128090000, 0.3710230000, 0.7175380000", \
                        "0.0934064000, 0.0978877000, 0.1077830000, 0.1405520000, 0.2128130000, 0.3710240000, 0.7175440000", \
                        "0.1083520000, 0.1123230000, 0.1209750000, 0.1459440000, 0.2157680000, 0.3714800000, 0.7175660000", \
                        "0.1537690000, 0.1582950000, 0.1679430000, 0.1882230000, 0.2432300000, 0.3894310000, 0.7228760000", \
                        "0.2464600000, 0.2526300000, 0.2655210000, 0.2918660000, 0.3432940000, 0.4724950000, 0.7833810000");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0272700000, 0.0282511026, 0.0303827868, 0.0350365788, 0.0451612260, 0.0672356160, 0.1153216080", \
                        "0.0272088000, 0.0281918826, 0.0303381468, 0.0350102988, 0.0451714860, 0.0672793560, 0.1154548080", \
                        "0.0270966600, 0.0280896426, 0.0302519268, 0.0349501788, 0.0451464660, 0.0672797160, 0.1154602080", \
                        "0.0269812800, 0.0279735426, 0.0301387068, 0.0348513588, 0.0450888660, 0.0672959160, 0.1155520080", \
                        "0.0269326800, 0.0279154026, 0.0300640068, 0.0347573988, 0.0449923860, 0.0672629760, 0.1156546080", \
                        "0.0270198000, 0.0279901026, 0.0301205268, 0.0347752188, 0.0449549460, 0.0672012360, 0.1157140080", \
                        "0.0275002200, 0.0284507226, 0.0305426268, 0.0351325188, 0.0452087460, 0.0673207560, 0.1157662080");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0041438880, 0.0031899906, 0.0011027808, -0.0034737732, -0.0135025200, -0.0354901320, -0.0836555940", \
                        "0.0041721120, 0.0032210406, 0.0011369628, -0.0034351272, -0.0134669520, -0.0354696120, -0.0837024300", \
                        "0.0041508720, 0.0032091966, 0.0011416968, -0.0034062192, -0.0134130780, -0.0354017700, -0.0836352900", \
                        "0.0039687660, 0.0030412926, 0.0010019088, -0.0034962192, -0.0134347320, -0.0353553480, -0.0835422660", \
                        "0.0035542260, 0.0026373906, 0.0006215688, -0.0038263032, -0.0136752480, -0.0354806820, -0.0835649640", \
                        "0.0030813120, 0.0021588246, 0.0001364688, -0.0043095852, -0.0141186420, -0.0358182900, -0.0837605340", \
                        "0.0030217680, 0.0020756826, 0.0000049788, -0.0045218052, -0.0144316080, -0.0361831500, -0.0840662460");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.2124380000, 0.2278450000, 0.2612950000, 0.3338060000, 0.4912440000, 0.8342720000, 1.5833000000", \
                        "0.2172580000, 0.2327730000, 0.2664100000, 0.3391770000, 0.4968580000, 0.8400540000, 1.5890400000", \
                        "0.2289090000, 0.2445540000, 0.2784520000, 0.3516540000, 0.5098910000, 0.8535170000, 1.6027900000", \
                        "0.2551340000, 0.2707970000, 0.3047820000, 0.3782780000, 0.5371530000, 0.8816320000, 1.6316900000", \
                        "0.3155510000, 0.3311300000, 0.3649610000, 0.4382460000, 0.5970420000, 0.9419440000, 1.6928200000", \
                        "0.4453190000, 0.4631170000, 0.5005640000, 0.5769150000, 0.7356360000, 1.0801700000, 1.8312200000", \
                        "0.6758640000, 0.7002980000, 0.7507330000, 0.8506630000, 1.0409300000, 1.3999000000, 2.1512300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.1055030000, 0.1112020000, 0.1234170000, 0.1494000000, 0.2045610000, 0.3226120000, 0.5782780000", \
                        "0.1110650000, 0.1167920000, 0.1290590000, 0.1551170000, 0.2103760000, 0.3285220000, 0.5838140000", \
                        "0.1215080000, 0.1272920000, 0.1396720000, 0.1659000000, 0.2213830000, 0.3397920000, 0.5954980000", \
                        "0.1418260000, 0.1476810000, 0.1602080000, 0.1867140000, 0.2425840000, 0.3614040000, 0.6175290000", \
                        "0.1836120000, 0.1901230000, 0.2038150000, 0.2319100000, 0.2885450000, 0.4081970000, 0.6650430000", \
                        "0.2462780000, 0.2553670000, 0.2741030000, 0.3112480000, 0.3815210000, 0.5128370000, 0.7723540000", \
                        "0.3080500000, 0.3219760000, 0.3508180000, 0.4078010000, 0.5133300000, 0.6960790000, 1.0059400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.2958880000, 0.3170330000, 0.3631910000, 0.4636230000, 0.6807660000, 1.1500900000, 2.1695000000", \
                        "0.2962400000, 0.3173710000, 0.3635080000, 0.4638890000, 0.6809460000, 1.1501700000, 2.1695100000", \
                        "0.2969430000, 0.3180700000, 0.3642050000, 0.4645000000, 0.6814340000, 1.1504800000, 2.1696600000", \
                        "0.2979720000, 0.3190930000, 0.3651770000, 0.4653780000, 0.6821950000, 1.1510800000, 2.1700500000", \
                        "0.3032810000, 0.3233550000, 0.3675910000, 0.4665040000, 0.6829130000, 1.1515700000, 2.1704000000", \
                        "0.3451740000, 0.3626000000, 0.4016740000, 0.4902520000, 0.6922320000, 1.1521800000, 2.1705500000", \
                        "0.4576830000, 0.4770000000, 0.5186400000, 0.6064160000, 0.7822890000, 1.1933500000, 2.1724800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0849161000, 0.0918969000, 0.1071210000, 0.1403140000, 0.2127820000, 0.3712940000, 0.7180640000", \
                        "0.0848694000, 0.0918493000, 0.1070570000, 0.1402270000, 0.2126430000, 0.3710480000, 0.7176770000", \
                        "0.0848164000, 0.0917964000, 0.1070150000, 0.1401910000, 0.2125950000, 0.3709830000, 0.7175470000", \
                        "0.0845663000, 0.0914468000, 0.1066810000, 0.1400190000, 0.2125660000, 0.3709800000, 0.7175400000", \
                        "0.0967721000, 0.1031840000, 0.1166920000, 0.1471020000, 0.2158500000, 0.3710500000, 0.7175400000", \
                        "0.1382930000, 0.1455270000, 0.1607270000, 0.1921120000, 0.2564630000, 0.3946740000, 0.7223280000", \
                        "0.2247100000, 0.2346730000, 0.2551900000, 0.2956490000, 0.3721970000, 0.5161490000, 0.8062370000");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0213661800, 0.0223798626, 0.0245630268, 0.0292645188, 0.0394161660, 0.0614509560, 0.1094680080", \
                        "0.0211530600, 0.0221786226, 0.0243958068, 0.0291574188, 0.0393943860, 0.0615180960, 0.1095922080", \
                        "0.0208753200, 0.0219021426, 0.0241294068, 0.0289349388, 0.0392610060, 0.0615008160, 0.1097056080", \
                        "0.0207439200, 0.0217455426, 0.0239348268, 0.0287068788, 0.0390550860, 0.0614057760, 0.1097758080", \
                        "0.0209624400, 0.0219304026, 0.0240545268, 0.0287210988, 0.0389533860, 0.0612844560, 0.1097938080", \
                        "0.0215962200, 0.0225411426, 0.0246159468, 0.0291793788, 0.0392349060, 0.0613631160, 0.1098388080", \
                        "0.0228843000, 0.0238058226, 0.0258347268, 0.0303103188, 0.0401975460, 0.0620478360, 0.1102186080");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0041623920, 0.0032290326, 0.0011738268, -0.0033637032, -0.0133507620, -0.0353070360, -0.0834510420", \
                        "0.0041392440, 0.0032115186, 0.0011690028, -0.0033411312, -0.0133036920, -0.0352514700, -0.0834446340", \
                        "0.0040794120, 0.0031572486, 0.0011287728, -0.0033502932, -0.0132618420, -0.0351547200, -0.0833160960", \
                        "0.0038813940, 0.0029642706, 0.0009469908, -0.0035047332, -0.0133595280, -0.0351739980, -0.0832648680", \
                        "0.0035255340, 0.0026066826, 0.0005897808, -0.0038497932, -0.0136584000, -0.0353792520, -0.0833601780", \
                        "0.0032472720, 0.0023123106, 0.0002660328, -0.0042164532, -0.0140586300, -0.0357484320, -0.0836191440", \
                        "0.0036593640, 0.0026891046, 0.0005722488, -0.0040382892, -0.0140731920, -0.0359590320, -0.0839046600");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0974685000, 0.1111850000, 0.1418330000, 0.2105170000, 0.3638160000, 0.7028170000, 1.4481000000", \
                        "0.0993928000, 0.1132300000, 0.1442920000, 0.2139220000, 0.3685920000, 0.7089170000, 1.4549700000", \
                        "0.1081270000, 0.1216840000, 0.1525630000, 0.2226660000, 0.3788010000, 0.7210110000, 1.4687700000", \
                        "0.1376430000, 0.1501620000, 0.1794870000, 0.2481310000, 0.4040720000, 0.7476930000, 1.4974300000", \
                        "0.2180960000, 0.2296350000, 0.2539310000, 0.3168440000, 0.4684000000, 0.8101150000, 1.5604700000", \
                        "0.3648520000, 0.3817620000, 0.4168350000, 0.4867110000, 0.6266830000, 0.9600420000, 1.7064300000", \
                        "0.6062680000, 0.6312280000, 0.6830840000, 0.7858990000, 0.9777390000, 1.3179700000, 2.0509700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0853882000, 0.0912128000, 0.1036340000, 0.1298890000, 0.1852960000, 0.3034690000, 0.5590280000", \
                        "0.0904085000, 0.0962563000, 0.1087570000, 0.1351830000, 0.1908900000, 0.3093960000, 0.5648550000", \
                        "0.1008600000, 0.1067130000, 0.1192460000, 0.1457910000, 0.2017670000, 0.3206860000, 0.5767290000", \
                        "0.1238880000, 0.1296810000, 0.1421540000, 0.1687180000, 0.2249130000, 0.3442420000, 0.6007900000", \
                        "0.1734630000, 0.1803400000, 0.1945050000, 0.2225180000, 0.2776930000, 0.3971700000, 0.6542000000", \
                        "0.2347070000, 0.2449800000, 0.2662130000, 0.3080590000, 0.3856580000, 0.5208240000, 0.7771870000", \
                        "0.2886030000, 0.3041580000, 0.3361810000, 0.3995940000, 0.5173800000, 0.7211160000, 1.0540100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.2302720000, 0.2559860000, 0.3107240000, 0.4250630000, 0.6587310000, 1.1396000000, 2.1645600000", \
                        "0.2268680000, 0.2530140000, 0.3085500000, 0.4240240000, 0.6585640000, 1.1396400000, 2.1645800000", \
                        "0.2211360000, 0.2476650000, 0.3040390000, 0.4211860000, 0.6576870000, 1.1395000000, 2.1645700000", \
                        "0.2188890000, 0.2434910000, 0.2970600000, 0.4136520000, 0.6546020000, 1.1387700000, 2.1643800000", \
                        "0.2371350000, 0.2589290000, 0.3065940000, 0.4112140000, 0.6424550000, 1.1357700000, 2.1635700000", \
                        "0.3082870000, 0.3211730000, 0.3610550000, 0.4515550000, 0.6545110000, 1.1216800000, 2.1606500000", \
                        "0.4493240000, 0.4626550000, 0.4913470000, 0.5791540000, 0.7797190000, 1.1792700000, 2.1492300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0837330000, 0.0907842000, 0.1061600000, 0.1396130000, 0.2124130000, 0.3711450000, 0.7179320000", \
                        "0.0837058000, 0.0907521000, 0.1061140000, 0.1395570000, 0.2123090000, 0.3709360000, 0.7175930000", \
                        "0.0834637000, 0.0905586000, 0.1059690000, 0.1394710000, 0.2122680000, 0.3709090000, 0.7175380000", \
                        "0.0823890000, 0.0892669000, 0.1044050000, 0.1380440000, 0.2119650000, 0.3708740000, 0.7175310000", \
                        "0.1037790000, 0.1104020000, 0.1235500000, 0.1516960000, 0.2168540000, 0.3700500000, 0.7175310000", \
                        "0.1646600000, 0.1700150000, 0.1813520000, 0.2153490000, 0.2810610000, 0.4099780000, 0.7236560000", \
                        "0.2778440000, 0.2856630000, 0.3021740000, 0.3368040000, 0.4251570000, 0.5790520000, 0.8565780000");
                }
            }
            internal_power () {
                related_pin : "E";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0278424000, 0.0288267426, 0.0309692268, 0.0356408388, 0.0458164260, 0.0680060160, 0.1164358080", \
                        "0.0277057800, 0.0286931826, 0.0308493468, 0.0355421988, 0.0457489260, 0.0679667760, 0.1164106080", \
                        "0.0275574600, 0.0285473826, 0.0307084068, 0.0354170988, 0.0456569460, 0.0679165560, 0.1164088080", \
                        "0.0274905000, 0.0284696226, 0.0306126468, 0.0353006388, 0.0455356260, 0.0678274560, 0.1163782080", \
                        "0.0275576400, 0.0285259626, 0.0306468468, 0.0352932588, 0.0454686660, 0.0677234160, 0.1162954080", \
                        "0.0278944200, 0.0288535626, 0.0309505068, 0.0355537188, 0.0456409260, 0.0677739960, 0.1162522080", \
                        "0.0289326600, 0.0298691226, 0.0319257468, 0.0364531788, 0.0464107860, 0.0683355960, 0.1165600080");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0045931320, 0.0036563706, 0.0015981948, -0.0029395872, -0.0129162420, -0.0348409080, -0.0829872180", \
                        "0.0045732420, 0.0036420966, 0.0015934248, -0.0029248452, -0.0128914920, -0.0348349140, -0.0830032200", \
                        "0.0045060120, 0.0035825886, 0.0015500988, -0.0029365812, -0.0128573820, -0.0347565600, -0.0829163160", \
                        "0.0042785280, 0.0033635826, 0.0013496508, -0.0030987792, -0.0129560040, -0.0347794380, -0.0828786960", \
                        "0.0038219940, 0.0029118546, 0.0009104508, -0.0035049492, -0.0132896520, -0.0349974900, -0.0829771920", \
                        "0.0033135660, 0.0023925186, 0.0003742308, -0.0040604652, -0.0138334680, -0.0354543480, -0.0832794480", \
                        "0.0032050080, 0.0022597866, 0.0001908288, -0.0043330212, -0.0142313400, -0.0359463420, -0.0837345960");
                }
            }
            timing () {
                related_pin : "E";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.1637220000, 0.1744530000, 0.1976610000, 0.2475760000, 0.3546940000, 0.6832150000, 1.4249600000", \
                        "0.1678320000, 0.1786520000, 0.2020280000, 0.2522330000, 0.3596430000, 0.6881780000, 1.4301400000", \
                        "0.1793370000, 0.1901950000, 0.2136840000, 0.2641690000, 0.3721080000, 0.7004290000, 1.4436000000", \
                        "0.2087120000, 0.2194560000, 0.2427570000, 0.2930500000, 0.4010500000, 0.7280900000, 1.4727500000", \
                        "0.2786810000, 0.2891850000, 0.3120420000, 0.3615990000, 0.4688400000, 0.7919710000, 1.5370400000", \
                        "0.4319890000, 0.4445260000, 0.4706460000, 0.5230020000, 0.6280630000, 0.9432800000, 1.6847200000", \
                        "0.6843030000, 0.7029820000, 0.7420510000, 0.8202430000, 0.9675040000, 1.3032700000, 2.0311600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.1149200000, 0.1205860000, 0.1326540000, 0.1580870000, 0.2116410000, 0.3257250000, 0.5722500000", \
                        "0.1205570000, 0.1262510000, 0.1383900000, 0.1639580000, 0.2177000000, 0.3319010000, 0.5780290000", \
                        "0.1306720000, 0.1363890000, 0.1485890000, 0.1743080000, 0.2283250000, 0.3429420000, 0.5896450000", \
                        "0.1486210000, 0.1543780000, 0.1666610000, 0.1925570000, 0.2468950000, 0.3619280000, 0.6091520000", \
                        "0.1820850000, 0.1882440000, 0.2012610000, 0.2282370000, 0.2830830000, 0.3987280000, 0.6465710000", \
                        "0.2333570000, 0.2409100000, 0.2567140000, 0.2887810000, 0.3523170000, 0.4769730000, 0.7274080000", \
                        "0.2884780000, 0.2997930000, 0.3232390000, 0.3696670000, 0.4565040000, 0.6124310000, 0.8985420000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.2805800000, 0.2943620000, 0.3246230000, 0.4102560000, 0.6457500000, 1.1270600000, 2.1484000000", \
                        "0.2809040000, 0.2946860000, 0.3249470000, 0.4091120000, 0.6454440000, 1.1270300000, 2.1483900000", \
                        "0.2811320000, 0.2949700000, 0.3252900000, 0.4065030000, 0.6445920000, 1.1268900000, 2.1483700000", \
                        "0.2786010000, 0.2932850000, 0.3246480000, 0.3992050000, 0.6414260000, 1.1261500000, 2.1481800000", \
                        "0.2862480000, 0.2988410000, 0.3269930000, 0.4000360000, 0.6297860000, 1.1229300000, 2.1473600000", \
                        "0.3489130000, 0.3591210000, 0.3820550000, 0.4444620000, 0.6455170000, 1.1090000000, 2.1442800000", \
                        "0.4999150000, 0.5134920000, 0.5419320000, 0.5996880000, 0.7743230000, 1.1704900000, 2.1333100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0831133000, 0.0897742000, 0.1043200000, 0.1360660000, 0.2055220000, 0.3577420000, 0.6910330000", \
                        "0.0829608000, 0.0896242000, 0.1041590000, 0.1358880000, 0.2052900000, 0.3573880000, 0.6905120000", \
                        "0.0828936000, 0.0895623000, 0.1041020000, 0.1358320000, 0.2052330000, 0.3573290000, 0.6904000000", \
                        "0.0826125000, 0.0893308000, 0.1039540000, 0.1357860000, 0.2052390000, 0.3573300000, 0.6903940000", \
                        "0.0904885000, 0.0968970000, 0.1104370000, 0.1405680000, 0.2077330000, 0.3575270000, 0.6904080000", \
                        "0.1339590000, 0.1383670000, 0.1479900000, 0.1699460000, 0.2351540000, 0.3754740000, 0.6956550000", \
                        "0.2315720000, 0.2372960000, 0.2497210000, 0.2757480000, 0.3275550000, 0.4592790000, 0.7580670000");
                }
            }
        }
    }
}
