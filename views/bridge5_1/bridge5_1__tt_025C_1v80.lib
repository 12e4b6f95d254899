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
            capacitance : 0.0025800556;
            rise_capacitance : 0.0025827722;
            fall_capacitance : 0.0025773389;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0003999690, -0.0003744504, -0.0003591072, -0.0003397014, -0.0003075462, -0.0002562498, -0.0001855962");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0040912020, 0.0041095440, 0.0041148360, 0.0041165640, 0.0041157540, 0.0041133600, 0.0041106600");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024137028;
            rise_capacitance : 0.0024261556;
            fall_capacitance : 0.0024012500;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0034925400, -0.0034710480, -0.0034651260, -0.0034626240, -0.0034614720, -0.0034609680, -0.0034604280");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0034261920, 0.0034467120, 0.0034531020, 0.0034561620, 0.0034576920, 0.0034583400, 0.0034587720");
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
                    values("-0.0070124580, -0.0070098660, -0.0070096500, -0.0070098480, -0.0070101540, -0.0070103880, -0.0070105680");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0069953040, 0.0070071840, 0.0070079760, 0.0070088040, 0.0070094340, 0.0070093260, 0.0070088220");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0038757194;
            rise_capacitance : 0.0038731000;
            fall_capacitance : 0.0038783389;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0044658720, -0.0044529480, -0.0044432640, -0.0044298360, -0.0044049240, -0.0043639740, -0.0043062660");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0075025260, 0.0075153600, 0.0075167640, 0.0075173760, 0.0075168180, 0.0075148560, 0.0075126240");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("E") {
            direction : "input";
            capacitance : 0.0039842333;
            rise_capacitance : 0.0039963278;
            fall_capacitance : 0.0039721389;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0068276520, -0.0068284080, -0.0068285340, -0.0068286960, -0.0068292180, -0.0068296680, -0.0068299200");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0068181660, 0.0068257800, 0.0068270400, 0.0068277600, 0.0068279040, 0.0068281740, 0.0068277240");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A & B) | (A & C & E) | (D & E) | (B & C & D))";
            max_capacitance : 0.0340700379;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0284772600, 0.0294788826, 0.0316490868, 0.0363547188, 0.0465486660, 0.0686714760, 0.1167994080", \
                        "0.0283989600, 0.0294054426, 0.0315922068, 0.0363322188, 0.0465814260, 0.0687652560, 0.1169434080", \
                        "0.0282504600, 0.0292596426, 0.0314552268, 0.0362193588, 0.0465214860, 0.0687886560, 0.1170874080", \
                        "0.0281289600, 0.0291282426, 0.0313106868, 0.0360647388, 0.0463873860, 0.0687314160, 0.1171522080", \
                        "0.0281363400, 0.0291219426, 0.0312773868, 0.0359882388, 0.0462646260, 0.0686311560, 0.1171810080", \
                        "0.0282936600, 0.0292691826, 0.0314021268, 0.0360681588, 0.0462709260, 0.0685629360, 0.1171756080", \
                        "0.0286392600, 0.0296034426, 0.0317167668, 0.0363431988, 0.0464755860, 0.0686547360, 0.1171810080");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0109850580, 0.0100348686, 0.0079505208, 0.0033893388, -0.0066485520, -0.0286601040, -0.0768226320", \
                        "0.0109492020, 0.0099991566, 0.0079201908, 0.0033610248, -0.0066421800, -0.0286032420, -0.0768064500", \
                        "0.0108827100, 0.0099350946, 0.0078572628, 0.0033026688, -0.0066947400, -0.0286444980, -0.0768074940", \
                        "0.0108053820, 0.0098585586, 0.0077828868, 0.0032311368, -0.0067585500, -0.0286967340, -0.0768520080", \
                        "0.0107395560, 0.0097911126, 0.0077137308, 0.0031606668, -0.0068274540, -0.0287556480, -0.0768974220", \
                        "0.0108085680, 0.0098537346, 0.0077640228, 0.0031901868, -0.0068254380, -0.0287782200, -0.0769272120", \
                        "0.0114288120, 0.0104580486, 0.0083356848, 0.0036992268, -0.0064206900, -0.0285089580, -0.0767801880");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.2350120000, 0.2507640000, 0.2848270000, 0.3582440000, 0.5166170000, 0.8598480000, 1.6076500000", \
                        "0.2396520000, 0.2555090000, 0.2898080000, 0.3636580000, 0.5226510000, 0.8665930000, 1.6148700000", \
                        "0.2506370000, 0.2665270000, 0.3009520000, 0.3751550000, 0.5348510000, 0.8797030000, 1.6289000000", \
                        "0.2762910000, 0.2920750000, 0.3263440000, 0.4004710000, 0.5605040000, 0.9063430000, 1.6568700000", \
                        "0.3318990000, 0.3475120000, 0.3814450000, 0.4550190000, 0.6144560000, 0.9603750000, 1.7119500000", \
                        "0.4446400000, 0.4616240000, 0.4977900000, 0.5731740000, 0.7317560000, 1.0765100000, 1.8276900000", \
                        "0.6450600000, 0.6663030000, 0.7108250000, 0.8016400000, 0.9823080000, 1.3391600000, 2.0891800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0863605000, 0.0904979000, 0.0993319000, 0.1179230000, 0.1567470000, 0.2381570000, 0.4116300000", \
                        "0.0908013000, 0.0949442000, 0.1037910000, 0.1224170000, 0.1612900000, 0.2427940000, 0.4161640000", \
                        "0.1012660000, 0.1054260000, 0.1142810000, 0.1329340000, 0.1718580000, 0.2534620000, 0.4270810000", \
                        "0.1257230000, 0.1298590000, 0.1386940000, 0.1573410000, 0.1962980000, 0.2779780000, 0.4517530000", \
                        "0.1811880000, 0.1859130000, 0.1956990000, 0.2153560000, 0.2534250000, 0.3346440000, 0.5084020000", \
                        "0.2570080000, 0.2639690000, 0.2784680000, 0.3076660000, 0.3633750000, 0.4633280000, 0.6398400000", \
                        "0.3373720000, 0.3478440000, 0.3698910000, 0.4141530000, 0.4990980000, 0.6512880000, 0.9069610000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.3094310000, 0.3303780000, 0.3761180000, 0.4756110000, 0.6908890000, 1.1566500000, 2.1697900000", \
                        "0.3097000000, 0.3306400000, 0.3763590000, 0.4758120000, 0.6910410000, 1.1567400000, 2.1698400000", \
                        "0.3102870000, 0.3312020000, 0.3768790000, 0.4762500000, 0.6913700000, 1.1569400000, 2.1699500000", \
                        "0.3114830000, 0.3323560000, 0.3779470000, 0.4771680000, 0.6920640000, 1.1573800000, 2.1701800000", \
                        "0.3149920000, 0.3353100000, 0.3802810000, 0.4789250000, 0.6933930000, 1.1582800000, 2.1706700000", \
                        "0.3437030000, 0.3623720000, 0.4037530000, 0.4958650000, 0.7011500000, 1.1599100000, 2.1716400000", \
                        "0.4410790000, 0.4584440000, 0.4966650000, 0.5810030000, 0.7660770000, 1.1934400000, 2.1759200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0807417000, 0.0856500000, 0.0962175000, 0.1188740000, 0.1675470000, 0.2730280000, 0.5034440000", \
                        "0.0807169000, 0.0856265000, 0.0961943000, 0.1188690000, 0.1675470000, 0.2730260000, 0.5034580000", \
                        "0.0803781000, 0.0853268000, 0.0959767000, 0.1187360000, 0.1674930000, 0.2730170000, 0.5034400000", \
                        "0.0793862000, 0.0841923000, 0.0945935000, 0.1172050000, 0.1667960000, 0.2729460000, 0.5034530000", \
                        "0.1015840000, 0.1060840000, 0.1153360000, 0.1340720000, 0.1764020000, 0.2745110000, 0.5033720000", \
                        "0.1544310000, 0.1606780000, 0.1734590000, 0.1984330000, 0.2449380000, 0.3300760000, 0.5247340000", \
                        "0.2490170000, 0.2584310000, 0.2776430000, 0.3146870000, 0.3817310000, 0.4969470000, 0.6923620000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0287967600, 0.0297818226, 0.0319266468, 0.0366018588, 0.0467659260, 0.0688770360, 0.1170082080", \
                        "0.0287141400, 0.0297029826, 0.0318602268, 0.0365541588, 0.0467527860, 0.0688944960, 0.1170388080", \
                        "0.0286342200, 0.0296270226, 0.0317916468, 0.0365028588, 0.0467319060, 0.0689252760, 0.1171576080", \
                        "0.0286151400, 0.0296027226, 0.0317610468, 0.0364675788, 0.0467121060, 0.0689556960, 0.1172836080", \
                        "0.0287073000, 0.0296866026, 0.0318294468, 0.0365114988, 0.0467322660, 0.0689988960, 0.1174222080", \
                        "0.0289141200, 0.0298874826, 0.0320152068, 0.0366698988, 0.0468433260, 0.0690771960, 0.1175806080", \
                        "0.0292795200, 0.0302429826, 0.0323534268, 0.0369760788, 0.0471005460, 0.0692550360, 0.1177264080");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0054980100, 0.0045399546, 0.0024402168, -0.0021541032, -0.0122396040, -0.0343094400, -0.0825659100", \
                        "0.0054286560, 0.0044723286, 0.0023768388, -0.0022123512, -0.0122678100, -0.0343056240, -0.0825952680", \
                        "0.0053340300, 0.0043788186, 0.0022875408, -0.0022958352, -0.0123430320, -0.0343675620, -0.0826231680", \
                        "0.0052255980, 0.0042740766, 0.0021890808, -0.0023837292, -0.0124181280, -0.0344312640, -0.0826844040", \
                        "0.0051009660, 0.0041514426, 0.0020715588, -0.0024906672, -0.0125063640, -0.0344960280, -0.0827294040", \
                        "0.0050100480, 0.0040579326, 0.0019743768, -0.0025925112, -0.0126052740, -0.0345779820, -0.0827863200", \
                        "0.0051273900, 0.0041676786, 0.0020665368, -0.0025296012, -0.0125842320, -0.0345956220, -0.0828172080");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.2397340000, 0.2554330000, 0.2894620000, 0.3630150000, 0.5219830000, 0.8668770000, 1.6181400000", \
                        "0.2442310000, 0.2600150000, 0.2941940000, 0.3679680000, 0.5271970000, 0.8722720000, 1.6235500000", \
                        "0.2561440000, 0.2719760000, 0.3062750000, 0.3802930000, 0.5399260000, 0.8854650000, 1.6372400000", \
                        "0.2831640000, 0.2989490000, 0.3331960000, 0.4072170000, 0.5670950000, 0.9131970000, 1.6657500000", \
                        "0.3398720000, 0.3555710000, 0.3896480000, 0.4634080000, 0.6230140000, 0.9692230000, 1.7223500000", \
                        "0.4541100000, 0.4710570000, 0.5071680000, 0.5825160000, 0.7416720000, 1.0873300000, 1.8402600000", \
                        "0.6576670000, 0.6787060000, 0.7228850000, 0.8132140000, 0.9935200000, 1.3507000000, 2.1032400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.1086910000, 0.1144040000, 0.1266530000, 0.1526720000, 0.2078820000, 0.3260000000, 0.5815850000", \
                        "0.1133290000, 0.1190490000, 0.1313070000, 0.1573330000, 0.2125380000, 0.3306360000, 0.5859800000", \
                        "0.1228860000, 0.1286170000, 0.1408970000, 0.1669740000, 0.2222560000, 0.3404940000, 0.5960960000", \
                        "0.1413030000, 0.1470520000, 0.1593690000, 0.1855120000, 0.2408880000, 0.3592280000, 0.6150550000", \
                        "0.1754100000, 0.1815600000, 0.1945970000, 0.2217480000, 0.2776000000, 0.3961360000, 0.6521080000", \
                        "0.2268380000, 0.2343910000, 0.2501900000, 0.2823840000, 0.3464860000, 0.4734350000, 0.7313420000", \
                        "0.2796190000, 0.2910660000, 0.3147650000, 0.3616160000, 0.4491430000, 0.6067430000, 0.8987010000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.3181440000, 0.3390410000, 0.3847200000, 0.4842480000, 0.7000150000, 1.1675500000, 2.1851200000", \
                        "0.3184010000, 0.3392890000, 0.3849480000, 0.4844400000, 0.7001610000, 1.1676400000, 2.1851700000", \
                        "0.3189750000, 0.3398440000, 0.3854590000, 0.4848700000, 0.7004800000, 1.1678400000, 2.1852700000", \
                        "0.3201480000, 0.3409760000, 0.3865120000, 0.4857690000, 0.7011890000, 1.1682800000, 2.1855000000", \
                        "0.3232940000, 0.3436730000, 0.3886950000, 0.4875060000, 0.7025160000, 1.1691700000, 2.1860100000", \
                        "0.3504650000, 0.3692450000, 0.4108540000, 0.5034350000, 0.7097810000, 1.1708100000, 2.1870000000", \
                        "0.4447730000, 0.4622850000, 0.5008030000, 0.5856860000, 0.7727450000, 1.2031400000, 2.1910600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0855030000, 0.0924389000, 0.1075770000, 0.1406040000, 0.2128060000, 0.3710180000, 0.7175430000", \
                        "0.0855029000, 0.0924401000, 0.1075820000, 0.1406080000, 0.2128090000, 0.3710190000, 0.7175450000", \
                        "0.0854755000, 0.0924201000, 0.1075660000, 0.1405990000, 0.2128090000, 0.3710230000, 0.7175380000", \
                        "0.0855113000, 0.0923923000, 0.1074880000, 0.1405520000, 0.2128130000, 0.3710240000, 0.7175440000", \
                        "0.0936354000, 0.1002770000, 0.1145640000, 0.1459440000, 0.2157690000, 0.3714800000, 0.7175660000", \
                        "0.1223000000, 0.1291930000, 0.1439840000, 0.1756600000, 0.2432300000, 0.3894300000, 0.7228760000", \
                        "0.1965780000, 0.2048700000, 0.2221340000, 0.2573790000, 0.3278500000, 0.4724940000, 0.7833810000");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0272701800, 0.0282512826, 0.0303827868, 0.0350367588, 0.0451617660, 0.0672356160, 0.1153216080", \
                        "0.0272088000, 0.0281918826, 0.0303381468, 0.0350104788, 0.0451722060, 0.0672791760, 0.1154548080", \
                        "0.0270966600, 0.0280896426, 0.0302519268, 0.0349510788, 0.0451470060, 0.0672797160, 0.1154602080", \
                        "0.0269814600, 0.0279739026, 0.0301387068, 0.0348513588, 0.0450894060, 0.0672959160, 0.1155502080", \
                        "0.0269328600, 0.0279155826, 0.0300641868, 0.0347575788, 0.0449932860, 0.0672627960, 0.1156546080", \
                        "0.0270205200, 0.0279904626, 0.0301210668, 0.0347752188, 0.0449549460, 0.0672012360, 0.1157140080", \
                        "0.0275013000, 0.0284514426, 0.0305437068, 0.0351330588, 0.0452091060, 0.0673207560, 0.1157662080");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0041448600, 0.0031901526, 0.0011027808, -0.0034737372, -0.0135025200, -0.0354901500, -0.0836555940", \
                        "0.0041724720, 0.0032212926, 0.0011369628, -0.0034351272, -0.0134669520, -0.0354696120, -0.0837024300", \
                        "0.0041512500, 0.0032095566, 0.0011416608, -0.0034061292, -0.0134130780, -0.0354017700, -0.0836352540", \
                        "0.0039698820, 0.0030421386, 0.0010024848, -0.0034962192, -0.0134347320, -0.0353553480, -0.0835422300", \
                        "0.0035546040, 0.0026376966, 0.0006215688, -0.0038262132, -0.0136752480, -0.0354806820, -0.0835649640", \
                        "0.0030813300, 0.0021588426, 0.0001364868, -0.0043095672, -0.0141186420, -0.0358182720, -0.0837605340", \
                        "0.0030217680, 0.0020756826, 0.0000049788, -0.0045217692, -0.0144315540, -0.0361831320, -0.0840662460");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.2124410000, 0.2278460000, 0.2612960000, 0.3338090000, 0.4912490000, 0.8342730000, 1.5833000000", \
                        "0.2172580000, 0.2327740000, 0.2664100000, 0.3391790000, 0.4968650000, 0.8400520000, 1.5890400000", \
                        "0.2289090000, 0.2445540000, 0.2784520000, 0.3516620000, 0.5098960000, 0.8535150000, 1.6027900000", \
                        "0.2551340000, 0.2707970000, 0.3047820000, 0.3782780000, 0.5371590000, 0.8816320000, 1.6316800000", \
                        "0.3155510000, 0.3311300000, 0.3649610000, 0.4382460000, 0.5970500000, 0.9419440000, 1.6928100000", \
                        "0.4453240000, 0.4631180000, 0.5005640000, 0.5769110000, 0.7356330000, 1.0801700000, 1.8312200000", \
                        "0.6758830000, 0.7003120000, 0.7507480000, 0.8506710000, 1.0409300000, 1.3999000000, 2.1512300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.1055050000, 0.1112020000, 0.1234160000, 0.1494000000, 0.2045610000, 0.3226120000, 0.5782780000", \
                        "0.1110640000, 0.1167920000, 0.1290590000, 0.1551170000, 0.2103760000, 0.3285220000, 0.5838140000", \
                        "0.1215080000, 0.1272920000, 0.1396720000, 0.1659000000, 0.2213830000, 0.3397920000, 0.5954990000", \
                        "0.1418300000, 0.1476850000, 0.1602110000, 0.1867140000, 0.2425840000, 0.3614040000, 0.6175290000", \
                        "0.1836120000, 0.1901230000, 0.2038150000, 0.2319100000, 0.2885450000, 0.4081970000, 0.6650430000", \
                        "0.2462780000, 0.2553670000, 0.2741030000, 0.3112480000, 0.3815210000, 0.5128370000, 0.7723540000", \
                        "0.3080510000, 0.3219760000, 0.3508190000, 0.4078020000, 0.5133310000, 0.6960790000, 1.0059400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.2958880000, 0.3170320000, 0.3631910000, 0.4636250000, 0.6807650000, 1.1500900000, 2.1694900000", \
                        "0.2962400000, 0.3173710000, 0.3635080000, 0.4638920000, 0.6809460000, 1.1501700000, 2.1695000000", \
                        "0.2969430000, 0.3180700000, 0.3642050000, 0.4645070000, 0.6814340000, 1.1504800000, 2.1696400000", \
                        "0.2979860000, 0.3191070000, 0.3651820000, 0.4653780000, 0.6822000000, 1.1510700000, 2.1700400000", \
                        "0.3032870000, 0.3233680000, 0.3675980000, 0.4665090000, 0.6829210000, 1.1515700000, 2.1703900000", \
                        "0.3451760000, 0.3626030000, 0.4016770000, 0.4902460000, 0.6922290000, 1.1521700000, 2.1705400000", \
                        "0.4576640000, 0.4769870000, 0.5186440000, 0.6064170000, 0.7822870000, 1.1933500000, 2.1724700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0849112000, 0.0918943000, 0.1071210000, 0.1403140000, 0.2127820000, 0.3712940000, 0.7180640000", \
                        "0.0848655000, 0.0918461000, 0.1070570000, 0.1402270000, 0.2126430000, 0.3710480000, 0.7176770000", \
                        "0.0848141000, 0.0917958000, 0.1070150000, 0.1401910000, 0.2125950000, 0.3709830000, 0.7175470000", \
                        "0.0845706000, 0.0914507000, 0.1066830000, 0.1400190000, 0.2125660000, 0.3709800000, 0.7175400000", \
                        "0.0967721000, 0.1031840000, 0.1166920000, 0.1471020000, 0.2158500000, 0.3710500000, 0.7175400000", \
                        "0.1382930000, 0.1455270000, 0.1607270000, 0.1921120000, 0.2564630000, 0.3946740000, 0.7223280000", \
                        "0.2247100000, 0.2346730000, 0.2551890000, 0.2956490000, 0.3721970000, 0.5161490000, 0.8062370000");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0213658200, 0.0223796826, 0.0245630268, 0.0292646988, 0.0394167060, 0.0614513160, 0.1094698080", \
                        "0.0211527000, 0.0221782626, 0.0243958068, 0.0291583188, 0.0393958260, 0.0615191760, 0.1095940080", \
                        "0.0208747800, 0.0219016026, 0.0241292268, 0.0289351188, 0.0392626260, 0.0615022560, 0.1097074080", \
                        "0.0207433800, 0.0217450026, 0.0239344668, 0.0287068788, 0.0390563460, 0.0614072160, 0.1097776080", \
                        "0.0209626200, 0.0219311226, 0.0240559668, 0.0287223588, 0.0389539260, 0.0612857160, 0.1097956080", \
                        "0.0215994600, 0.0225442026, 0.0246186468, 0.0291820788, 0.0392370660, 0.0613636560, 0.1098388080", \
                        "0.0228882600, 0.0238099626, 0.0258386868, 0.0303140988, 0.0402011460, 0.0620508960, 0.1102186080");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0041622660, 0.0032283846, 0.0011732868, -0.0033640812, -0.0133508160, -0.0353073780, -0.0834513480", \
                        "0.0041388840, 0.0032109786, 0.0011684448, -0.0033415632, -0.0133041060, -0.0352518840, -0.0834449220", \
                        "0.0040790160, 0.0031566906, 0.0011282688, -0.0033506892, -0.0132621840, -0.0351550620, -0.0833163840", \
                        "0.0038814120, 0.0029637666, 0.0009462708, -0.0035053812, -0.0133599600, -0.0351743400, -0.0832651740", \
                        "0.0035255160, 0.0026066826, 0.0005897808, -0.0038498112, -0.0136588860, -0.0353796660, -0.0833604660", \
                        "0.0032472540, 0.0023123106, 0.0002660148, -0.0042164712, -0.0140586300, -0.0357484500, -0.0836194860", \
                        "0.0036593460, 0.0026890866, 0.0005722128, -0.0040382892, -0.0140731920, -0.0359590320, -0.0839046780");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0974601000, 0.1111850000, 0.1418330000, 0.2105080000, 0.3638070000, 0.7028010000, 1.4481200000", \
                        "0.0993925000, 0.1132280000, 0.1442900000, 0.2139210000, 0.3685930000, 0.7089150000, 1.4549800000", \
                        "0.1081280000, 0.1216840000, 0.1525630000, 0.2226660000, 0.3788120000, 0.7210110000, 1.4687800000", \
                        "0.1376410000, 0.1501600000, 0.1794870000, 0.2481300000, 0.4040820000, 0.7476910000, 1.4974500000", \
                        "0.2180970000, 0.2296370000, 0.2539290000, 0.3168330000, 0.4683640000, 0.8101180000, 1.5604800000", \
                        "0.3648790000, 0.3817860000, 0.4168540000, 0.4867200000, 0.6266720000, 0.9599840000, 1.7064400000", \
                        "0.6063300000, 0.6312920000, 0.6831410000, 0.7859410000, 0.9777640000, 1.3179600000, 2.0509000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0853882000, 0.0912121000, 0.1036340000, 0.1298890000, 0.1853030000, 0.3034690000, 0.5590280000", \
                        "0.0904087000, 0.0962565000, 0.1087570000, 0.1351830000, 0.1908900000, 0.3093970000, 0.5648550000", \
                        "0.1008600000, 0.1067130000, 0.1192460000, 0.1457910000, 0.2017670000, 0.3206860000, 0.5767290000", \
                        "0.1238880000, 0.1296800000, 0.1421540000, 0.1687180000, 0.2249130000, 0.3442420000, 0.6007900000", \
                        "0.1734630000, 0.1803400000, 0.1945050000, 0.2225180000, 0.2776930000, 0.3971700000, 0.6542000000", \
                        "0.2347070000, 0.2449800000, 0.2662130000, 0.3080590000, 0.3856580000, 0.5208240000, 0.7771870000", \
                        "0.2886030000, 0.3041580000, 0.3361810000, 0.3995940000, 0.5173800000, 0.7211160000, 1.0540100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.2302440000, 0.2559740000, 0.3107240000, 0.4250600000, 0.6587320000, 1.1396000000, 2.1645700000", \
                        "0.2268450000, 0.2529960000, 0.3085460000, 0.4240240000, 0.6585680000, 1.1396400000, 2.1646000000", \
                        "0.2211090000, 0.2476450000, 0.3040320000, 0.4211850000, 0.6576940000, 1.1395000000, 2.1645800000", \
                        "0.2188570000, 0.2434640000, 0.2970490000, 0.4136510000, 0.6546080000, 1.1387700000, 2.1643900000", \
                        "0.2371060000, 0.2589070000, 0.3065790000, 0.4111980000, 0.6424310000, 1.1357700000, 2.1635800000", \
                        "0.2965100000, 0.3211880000, 0.3610490000, 0.4515570000, 0.6544950000, 1.1216400000, 2.1606600000", \
                        "0.3855560000, 0.4107820000, 0.4648840000, 0.5791820000, 0.7797230000, 1.1792500000, 2.1491800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0837387000, 0.0907922000, 0.1061650000, 0.1396190000, 0.2124180000, 0.3711490000, 0.7179340000", \
                        "0.0837139000, 0.0907598000, 0.1061210000, 0.1395620000, 0.2123130000, 0.3709390000, 0.7175940000", \
                        "0.0834728000, 0.0905657000, 0.1059760000, 0.1394760000, 0.2122720000, 0.3709120000, 0.7175390000", \
                        "0.0823886000, 0.0892658000, 0.1044130000, 0.1380490000, 0.2119690000, 0.3708760000, 0.7175320000", \
                        "0.1037790000, 0.1104020000, 0.1235500000, 0.1516960000, 0.2168540000, 0.3700500000, 0.7175310000", \
                        "0.1545660000, 0.1631370000, 0.1807520000, 0.2153490000, 0.2810610000, 0.4099780000, 0.7236560000", \
                        "0.2490340000, 0.2618320000, 0.2876300000, 0.3368040000, 0.4251570000, 0.5790520000, 0.8565780000");
                }
            }
            internal_power () {
                related_pin : "E";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0278499600, 0.0288343026, 0.0309767868, 0.0356478588, 0.0458227260, 0.0680108760, 0.1164412080", \
                        "0.0277131600, 0.0287005626, 0.0308569068, 0.0355495788, 0.0457559460, 0.0679716360, 0.1164142080", \
                        "0.0275634000, 0.0285547626, 0.0307161468, 0.0354246588, 0.0456639660, 0.0679215960, 0.1164124080", \
                        "0.0274917600, 0.0284734026, 0.0306191268, 0.0353076588, 0.0455422860, 0.0678328560, 0.1163818080", \
                        "0.0275623200, 0.0285308226, 0.0306522468, 0.0353006388, 0.0454737060, 0.0677282760, 0.1162990080", \
                        "0.0279036000, 0.0288623826, 0.0309591468, 0.0355623588, 0.0456493860, 0.0677799360, 0.1162558080", \
                        "0.0289432800, 0.0298793826, 0.0319347468, 0.0364610988, 0.0464181660, 0.0683433360, 0.1165654080");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0045938700, 0.0036565326, 0.0015982668, -0.0029399112, -0.0129164940, -0.0348413760, -0.0829873440", \
                        "0.0045739440, 0.0036426186, 0.0015934248, -0.0029251152, -0.0128920140, -0.0348353640, -0.0830029500", \
                        "0.0045063360, 0.0035826606, 0.0015501888, -0.0029367072, -0.0128578860, -0.0347568300, -0.0829163880", \
                        "0.0042789780, 0.0033639246, 0.0013500108, -0.0030987252, -0.0129564360, -0.0347794740, -0.0828787680", \
                        "0.0038222820, 0.0029118906, 0.0009105048, -0.0035050212, -0.0132897780, -0.0349974720, -0.0829772280", \
                        "0.0033135660, 0.0023924826, 0.0003742308, -0.0040604832, -0.0138334680, -0.0354544020, -0.0832794120", \
                        "0.0032049180, 0.0022596966, 0.0001907208, -0.0043330752, -0.0142313580, -0.0359463780, -0.0837346320");
                }
            }
            timing () {
                related_pin : "E";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.1637910000, 0.1745210000, 0.1977290000, 0.2476390000, 0.3547460000, 0.5862410000, 1.0897000000", \
                        "0.1678980000, 0.1787170000, 0.2020940000, 0.2523010000, 0.3597030000, 0.5913650000, 1.0946900000", \
                        "0.1793920000, 0.1902610000, 0.2137520000, 0.2642350000, 0.3721690000, 0.6044020000, 1.1082200000", \
                        "0.2087270000, 0.2194910000, 0.2428140000, 0.2931110000, 0.4011080000, 0.6337320000, 1.1381900000", \
                        "0.2787150000, 0.2892180000, 0.3120770000, 0.3616500000, 0.4688840000, 0.7009880000, 1.2056200000", \
                        "0.4320750000, 0.4446080000, 0.4707220000, 0.5230660000, 0.6281200000, 0.8583890000, 1.3616300000", \
                        "0.6844720000, 0.7031320000, 0.7421770000, 0.8203520000, 0.9675810000, 1.2268800000, 1.7259100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.1149220000, 0.1205870000, 0.1326550000, 0.1580870000, 0.2116450000, 0.3257240000, 0.5722500000", \
                        "0.1205580000, 0.1262520000, 0.1383900000, 0.1639590000, 0.2177010000, 0.3319020000, 0.5780320000", \
                        "0.1306720000, 0.1363890000, 0.1485890000, 0.1743070000, 0.2283240000, 0.3429400000, 0.5896440000", \
                        "0.1486230000, 0.1543800000, 0.1666630000, 0.1925580000, 0.2468960000, 0.3619280000, 0.6091490000", \
                        "0.1820850000, 0.1882440000, 0.2012610000, 0.2282370000, 0.2830840000, 0.3987290000, 0.6465710000", \
                        "0.2333570000, 0.2409100000, 0.2567140000, 0.2887810000, 0.3523170000, 0.4769730000, 0.7274080000", \
                        "0.2884780000, 0.2997930000, 0.3232390000, 0.3696670000, 0.4565040000, 0.6124310000, 0.8985420000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.2099600000, 0.2239560000, 0.2545210000, 0.3212240000, 0.4668570000, 0.7850110000, 1.4801000000", \
                        "0.2098980000, 0.2239040000, 0.2544850000, 0.3212030000, 0.4668430000, 0.7849950000, 1.4800800000", \
                        "0.2095050000, 0.2235900000, 0.2542640000, 0.3210770000, 0.4667780000, 0.7849670000, 1.4800700000", \
                        "0.2073940000, 0.2218910000, 0.2531370000, 0.3204970000, 0.4665100000, 0.7848430000, 1.4800100000", \
                        "0.2109410000, 0.2240310000, 0.2530380000, 0.3180370000, 0.4651890000, 0.7844190000, 1.4798400000", \
                        "0.2684120000, 0.2789040000, 0.3025220000, 0.3564570000, 0.4827210000, 0.7836120000, 1.4792800000", \
                        "0.3751040000, 0.3932190000, 0.4301850000, 0.5008790000, 0.6281850000, 0.8745540000, 1.4945700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0831131000, 0.0897743000, 0.1043200000, 0.1360710000, 0.2055340000, 0.3577540000, 0.6910330000", \
                        "0.0829606000, 0.0896240000, 0.1041590000, 0.1358930000, 0.2053000000, 0.3573970000, 0.6905120000", \
                        "0.0828936000, 0.0895623000, 0.1041020000, 0.1358370000, 0.2052430000, 0.3573360000, 0.6904000000", \
                        "0.0826129000, 0.0893311000, 0.1039550000, 0.1357870000, 0.2052490000, 0.3573320000, 0.6903940000", \
                        "0.0904885000, 0.0968970000, 0.1104360000, 0.1405680000, 0.2077330000, 0.3575280000, 0.6904080000", \
                        "0.1182800000, 0.1249600000, 0.1392780000, 0.1699460000, 0.2351540000, 0.3754740000, 0.6956550000", \
                        "0.1909300000, 0.1989640000, 0.2159840000, 0.2504040000, 0.3192320000, 0.4592790000, 0.7580670000");
                }
            }
        }
    }
}
