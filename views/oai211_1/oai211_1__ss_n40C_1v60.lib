/* oai211_1 at ss_n40C_1v60: written by tcl/char.tcl from ngspice runs on oai211_1.rc.spice (oai211_1); do not edit. */
library ("dulab_oai211_1__ss_n40C_1v60") {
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
    cell ("oai211_1") {
        leakage_power () {
            value : 6.027968e-09;
            when : "!A1&!A2&!B1&!C1";
        }
        leakage_power () {
            value : 1.558059e-08;
            when : "!A1&!A2&!B1&C1";
        }
        leakage_power () {
            value : 1.195178e-08;
            when : "!A1&!A2&B1&!C1";
        }
        leakage_power () {
            value : 1.246890e-07;
            when : "!A1&!A2&B1&C1";
        }
        leakage_power () {
            value : 7.620384e-09;
            when : "!A1&A2&!B1&!C1";
        }
        leakage_power () {
            value : 6.615587e-08;
            when : "!A1&A2&!B1&C1";
        }
        leakage_power () {
            value : 9.038128e-08;
            when : "!A1&A2&B1&!C1";
        }
        leakage_power () {
            value : 1.184877e-03;
            when : "!A1&A2&B1&C1";
        }
        leakage_power () {
            value : 7.626704e-09;
            when : "A1&!A2&!B1&!C1";
        }
        leakage_power () {
            value : 6.611318e-08;
            when : "A1&!A2&!B1&C1";
        }
        leakage_power () {
            value : 9.038128e-08;
            when : "A1&!A2&B1&!C1";
        }
        leakage_power () {
            value : 7.908528e-04;
            when : "A1&!A2&B1&C1";
        }
        leakage_power () {
            value : 7.615552e-09;
            when : "A1&A2&!B1&!C1";
        }
        leakage_power () {
            value : 6.612050e-08;
            when : "A1&A2&!B1&C1";
        }
        leakage_power () {
            value : 9.038128e-08;
            when : "A1&A2&B1&!C1";
        }
        leakage_power () {
            value : 1.184882e-03;
            when : "A1&A2&B1&C1";
        }
        area : 7.5072000000;
        cell_footprint : "dulab__oai211";
        cell_leakage_power : 1.975789e-04;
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
        pin ("A1") {
            direction : "input";
            capacitance : 0.0022427750;
            rise_capacitance : 0.0022553937;
            fall_capacitance : 0.0022301563;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024909600, -0.0024826560, -0.0024793760, -0.0024789600, -0.0024784960, -0.0024784480, -0.0024783360");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0024526240, 0.0024706880, 0.0024742400, 0.0024765600, 0.0024771360, 0.0024773760, 0.0024776320");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0023329250;
            rise_capacitance : 0.0023450438;
            fall_capacitance : 0.0023208062;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024429120, -0.0024399200, -0.0024388960, -0.0024393920, -0.0024394400, -0.0024396480, -0.0024396960");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0024291360, 0.0024368800, 0.0024377280, 0.0024380000, 0.0024380160, 0.0024381920, 0.0024385760");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0023917844;
            rise_capacitance : 0.0024028500;
            fall_capacitance : 0.0023807188;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0025077600, -0.0024994720, -0.0024957440, -0.0024956960, -0.0024951200, -0.0024949760, -0.0024947200");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0024708800, 0.0024874560, 0.0024904640, 0.0024926400, 0.0024931680, 0.0024937280, 0.0024937760");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C1") {
            direction : "input";
            capacitance : 0.0024268000;
            rise_capacitance : 0.0024280812;
            fall_capacitance : 0.0024255188;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0020968320, -0.0020851680, -0.0020766560, -0.0020668160, -0.0020481760, -0.0020203200, -0.0019865760");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0029345440, 0.0029526720, 0.0029556960, 0.0029576640, 0.0029572480, 0.0029562720, 0.0029550720");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 | A2) & B1 & C1)";
            max_capacitance : 0.0307333442;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0144621280, 0.0153984576, 0.0176968000, 0.0233223680, 0.0370643840, 0.0706821440, 0.1526160000", \
                        "0.0144012800, 0.0153398976, 0.0176422400, 0.0232759680, 0.0370645440, 0.0707106240, 0.1526368000", \
                        "0.0143346080, 0.0152773376, 0.0175841600, 0.0232290880, 0.0370344640, 0.0707229440, 0.1527888000", \
                        "0.0142934240, 0.0152344576, 0.0175409600, 0.0231897280, 0.0370090240, 0.0707663040, 0.1530096000", \
                        "0.0143144160, 0.0152518976, 0.0175510400, 0.0231868480, 0.0369957440, 0.0708066240, 0.1533792000", \
                        "0.0143974720, 0.0153322176, 0.0176236800, 0.0232446080, 0.0370267840, 0.0708199040, 0.1536368000", \
                        "0.0145004160, 0.0154336576, 0.0177227200, 0.0233377280, 0.0371056640, 0.0708679040, 0.1536784000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0026640000, 0.0017341696, -0.0005444800, -0.0061319520, -0.0198606240, -0.0535932960, -0.1362927520", \
                        "0.0026172160, 0.0016892416, -0.0005877440, -0.0061765760, -0.0199017280, -0.0535887200, -0.1362344800", \
                        "0.0025580000, 0.0016321536, -0.0006400480, -0.0062250880, -0.0199473280, -0.0536414880, -0.1363417600", \
                        "0.0024774400, 0.0015578496, -0.0007042080, -0.0062748480, -0.0199824640, -0.0536667360, -0.1363712960", \
                        "0.0023859840, 0.0014675616, -0.0007898720, -0.0063464160, -0.0200310400, -0.0536951840, -0.1363879200", \
                        "0.0023255040, 0.0014039936, -0.0008603520, -0.0064240480, -0.0201041920, -0.0537458240, -0.1364151840", \
                        "0.0023011200, 0.0013761536, -0.0008941920, -0.0064697600, -0.0201681440, -0.0538182080, -0.1364698240");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.2745450000, 0.2994730000, 0.3597200000, 0.5049070000, 0.8560350000, 1.7105000000, 3.7998800000", \
                        "0.2836570000, 0.3086370000, 0.3689770000, 0.5142750000, 0.8654920000, 1.7201000000, 3.8089800000", \
                        "0.3127970000, 0.3378580000, 0.3983740000, 0.5439800000, 0.8956000000, 1.7507600000, 3.8407800000", \
                        "0.3936530000, 0.4187250000, 0.4793010000, 0.6251360000, 0.9772650000, 1.8331500000, 3.9243200000", \
                        "0.6168510000, 0.6418970000, 0.7024380000, 0.8481980000, 1.2003700000, 2.0566500000, 4.1485200000", \
                        "1.2160000000, 1.2468400000, 1.3178000000, 1.4742200000, 1.8273700000, 2.6841600000, 4.7766200000", \
                        "2.6642600000, 2.7154900000, 2.8303800000, 3.0692200000, 3.5370300000, 4.4482900000, 6.5447500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0877702000, 0.0961588000, 0.1163190000, 0.1647040000, 0.2816560000, 0.5668830000, 1.2659700000", \
                        "0.0960034000, 0.1044010000, 0.1245820000, 0.1729930000, 0.2900180000, 0.5751720000, 1.2727600000", \
                        "0.1168880000, 0.1253170000, 0.1455470000, 0.1940390000, 0.3111900000, 0.5967360000, 1.2954600000", \
                        "0.1668130000, 0.1756980000, 0.1964900000, 0.2452100000, 0.3625260000, 0.6482200000, 1.3475000000", \
                        "0.2755150000, 0.2871520000, 0.3136270000, 0.3717450000, 0.4978720000, 0.7847270000, 1.4842800000", \
                        "0.4869170000, 0.5074390000, 0.5526410000, 0.6441530000, 0.8169370000, 1.1526100000, 1.8661300000", \
                        "0.8390360000, 0.8809120000, 0.9717920000, 1.1501400000, 1.4639200000, 1.9779000000, 2.8672400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.2303950000, 0.2613170000, 0.3368130000, 0.5211130000, 0.9717720000, 2.0752700000, 4.7793000000", \
                        "0.2303960000, 0.2613220000, 0.3368140000, 0.5211140000, 0.9717730000, 2.0752700000, 4.7793000000", \
                        "0.2304080000, 0.2613320000, 0.3368210000, 0.5211170000, 0.9717760000, 2.0752700000, 4.7793100000", \
                        "0.2304230000, 0.2613540000, 0.3368420000, 0.5211280000, 0.9718020000, 2.0752800000, 4.7793000000", \
                        "0.2333040000, 0.2632070000, 0.3370780000, 0.5211470000, 0.9718150000, 2.0752900000, 4.7793100000", \
                        "0.3061030000, 0.3344030000, 0.4003780000, 0.5603560000, 0.9808400000, 2.0753200000, 4.7793300000", \
                        "0.5364330000, 0.5728600000, 0.6544440000, 0.8302370000, 1.2104000000, 2.1593000000, 4.7793800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0648979000, 0.0751167000, 0.1001960000, 0.1617990000, 0.3130930000, 0.6844060000, 1.5953600000", \
                        "0.0649027000, 0.0751204000, 0.1002000000, 0.1618020000, 0.3130910000, 0.6844060000, 1.5953600000", \
                        "0.0649154000, 0.0751317000, 0.1002000000, 0.1618010000, 0.3130930000, 0.6844040000, 1.5953500000", \
                        "0.0690154000, 0.0787258000, 0.1027570000, 0.1627600000, 0.3131100000, 0.6844150000, 1.5953700000", \
                        "0.0941913000, 0.1045530000, 0.1292500000, 0.1874000000, 0.3268660000, 0.6861380000, 1.5953900000", \
                        "0.1744890000, 0.1882330000, 0.2188240000, 0.2836220000, 0.4242200000, 0.7544920000, 1.6111500000", \
                        "0.3792290000, 0.4020580000, 0.4516000000, 0.5485410000, 0.7245570000, 1.0664300000, 1.8576600000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0134040800, 0.0143416416, 0.0166417600, 0.0222710080, 0.0360405440, 0.0696730240, 0.1516096000", \
                        "0.0133094560, 0.0142504256, 0.0165553600, 0.0221913280, 0.0359768640, 0.0696099840, 0.1515392000", \
                        "0.0132044640, 0.0141501856, 0.0164632000, 0.0221161280, 0.0359256640, 0.0696111040, 0.1516640000", \
                        "0.0131162400, 0.0140597216, 0.0163721600, 0.0220316480, 0.0358650240, 0.0696323840, 0.1518832000", \
                        "0.0131014400, 0.0140399296, 0.0163416000, 0.0219831680, 0.0358034240, 0.0696320640, 0.1522192000", \
                        "0.0131473600, 0.0140830816, 0.0163771200, 0.0220033280, 0.0357944640, 0.0695999040, 0.1524336000", \
                        "0.0132265600, 0.0141602496, 0.0164504000, 0.0220681280, 0.0358397440, 0.0696106240, 0.1524336000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0018095200, 0.0008853536, -0.0013880000, -0.0069777440, -0.0207197440, -0.0544175520, -0.1370979200", \
                        "0.0018110880, 0.0008933056, -0.0013706080, -0.0069516160, -0.0206819520, -0.0543943680, -0.1371392320", \
                        "0.0017527360, 0.0008455136, -0.0013988000, -0.0069564800, -0.0206656800, -0.0543670080, -0.1370942880", \
                        "0.0015944480, 0.0006983616, -0.0015212160, -0.0070374560, -0.0207039200, -0.0543753920, -0.1370906560", \
                        "0.0014073600, 0.0005048576, -0.0017185600, -0.0072143040, -0.0208256800, -0.0544394080, -0.1371178240", \
                        "0.0012856960, 0.0003712256, -0.0018776160, -0.0074090080, -0.0210267040, -0.0545868800, -0.1371980640", \
                        "0.0012159200, 0.0002951136, -0.0019677920, -0.0075293920, -0.0212004640, -0.0547941120, -0.1373622400");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.2578390000, 0.2827640000, 0.3429820000, 0.4880500000, 0.8389250000, 1.6931300000, 3.7823300000", \
                        "0.2648650000, 0.2898820000, 0.3502600000, 0.4955300000, 0.8465630000, 1.7008400000, 3.7892200000", \
                        "0.2903900000, 0.3155150000, 0.3761410000, 0.5218630000, 0.8734570000, 1.7283100000, 3.8177400000", \
                        "0.3687680000, 0.3938790000, 0.4545410000, 0.6005300000, 0.9527960000, 1.8085500000, 3.8991300000", \
                        "0.5971700000, 0.6221530000, 0.6825530000, 0.8281440000, 1.1802100000, 2.0364900000, 4.1281400000", \
                        "1.2107600000, 1.2447500000, 1.3206600000, 1.4781000000, 1.8280500000, 2.6830000000, 4.7745500000", \
                        "2.6036700000, 2.6656100000, 2.8032400000, 3.0842100000, 3.6036700000, 4.5152800000, 6.6019400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0747108000, 0.0826151000, 0.1016880000, 0.1477980000, 0.2600840000, 0.5350320000, 1.2099400000", \
                        "0.0834552000, 0.0914186000, 0.1105890000, 0.1568210000, 0.2692360000, 0.5440940000, 1.2175200000", \
                        "0.1046990000, 0.1127650000, 0.1321060000, 0.1785730000, 0.2912580000, 0.5665860000, 1.2410900000", \
                        "0.1538230000, 0.1627110000, 0.1833460000, 0.2304740000, 0.3435340000, 0.6191630000, 1.2943300000", \
                        "0.2567060000, 0.2691650000, 0.2968540000, 0.3557520000, 0.4802600000, 0.7578540000, 1.4334700000", \
                        "0.4487900000, 0.4718820000, 0.5216740000, 0.6193950000, 0.7968140000, 1.1290500000, 1.8217300000", \
                        "0.7531590000, 0.8018200000, 0.9047180000, 1.0992800000, 1.4286100000, 1.9520400000, 2.8325100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.2304070000, 0.2613330000, 0.3368240000, 0.5211210000, 0.9717960000, 2.0752700000, 4.7793000000", \
                        "0.2304090000, 0.2613340000, 0.3368260000, 0.5211210000, 0.9717980000, 2.0752700000, 4.7793000000", \
                        "0.2304120000, 0.2613360000, 0.3368280000, 0.5211240000, 0.9718000000, 2.0752700000, 4.7793000000", \
                        "0.2304300000, 0.2613520000, 0.3368410000, 0.5211310000, 0.9718040000, 2.0752700000, 4.7793000000", \
                        "0.2350350000, 0.2641680000, 0.3370670000, 0.5211520000, 0.9718190000, 2.0752900000, 4.7793100000", \
                        "0.3586540000, 0.3848400000, 0.4427130000, 0.5839880000, 0.9838490000, 2.0753100000, 4.7793300000", \
                        "0.6899650000, 0.7330430000, 0.8259310000, 1.0093500000, 1.3482200000, 2.1987300000, 4.7794100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0554910000, 0.0653450000, 0.0895986000, 0.1492170000, 0.2954910000, 0.6540670000, 1.5336200000", \
                        "0.0554836000, 0.0653429000, 0.0895963000, 0.1492180000, 0.2954910000, 0.6540620000, 1.5336200000", \
                        "0.0555522000, 0.0653929000, 0.0896158000, 0.1492290000, 0.2954960000, 0.6540620000, 1.5336200000", \
                        "0.0616969000, 0.0707585000, 0.0934921000, 0.1508360000, 0.2955310000, 0.6540790000, 1.5336300000", \
                        "0.0909171000, 0.1007680000, 0.1241800000, 0.1794130000, 0.3119660000, 0.6564640000, 1.5336200000", \
                        "0.1789300000, 0.1923640000, 0.2220320000, 0.2841540000, 0.4173310000, 0.7317680000, 1.5518400000", \
                        "0.4016540000, 0.4234880000, 0.4703090000, 0.5623700000, 0.7308070000, 1.0578100000, 1.8140200000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0113916000, 0.0123352416, 0.0146416000, 0.0202633280, 0.0340027840, 0.0677421440, 0.1504400000", \
                        "0.0113220640, 0.0122766496, 0.0146020800, 0.0202551680, 0.0340442240, 0.0677720640, 0.1503616000", \
                        "0.0111621120, 0.0121243616, 0.0144673600, 0.0201614080, 0.0340047040, 0.0677975040, 0.1505104000", \
                        "0.0109952320, 0.0119485216, 0.0142827200, 0.0199826880, 0.0338711040, 0.0677360640, 0.1505472000", \
                        "0.0109136640, 0.0118553856, 0.0141668800, 0.0198279680, 0.0336875840, 0.0675824640, 0.1504848000", \
                        "0.0108931520, 0.0118314976, 0.0141321600, 0.0197663680, 0.0335706240, 0.0674066240, 0.1503232000", \
                        "0.0109071200, 0.0118418656, 0.0141368000, 0.0197582080, 0.0335387840, 0.0673122240, 0.1501600000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0027798400, 0.0018571296, -0.0004134880, -0.0060058080, -0.0197106880, -0.0534394560, -0.1361099360", \
                        "0.0027574400, 0.0018370336, -0.0004272320, -0.0060042560, -0.0197186880, -0.0534048000, -0.1360275040", \
                        "0.0026932000, 0.0017774336, -0.0004773440, -0.0060387360, -0.0197387040, -0.0534168480, -0.1361122880", \
                        "0.0025804960, 0.0016688896, -0.0005755040, -0.0061152800, -0.0197862400, -0.0534414880, -0.1361284000", \
                        "0.0024597600, 0.0015449536, -0.0007039040, -0.0062392320, -0.0198841600, -0.0535009600, -0.1361589440", \
                        "0.0023883840, 0.0014680416, -0.0007931520, -0.0063501120, -0.0200118240, -0.0536119520, -0.1362281760", \
                        "0.0023589440, 0.0014353376, -0.0008335520, -0.0064063520, -0.0200984480, -0.0537336480, -0.1363466880");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0966371000, 0.1081330000, 0.1358720000, 0.2027800000, 0.3652570000, 0.7621580000, 1.7352900000", \
                        "0.1067310000, 0.1183500000, 0.1463130000, 0.2135430000, 0.3763420000, 0.7735520000, 1.7460600000", \
                        "0.1357780000, 0.1474680000, 0.1756390000, 0.2433140000, 0.4067240000, 0.8046110000, 1.7779600000", \
                        "0.2208580000, 0.2324540000, 0.2605170000, 0.3282590000, 0.4921790000, 0.8908930000, 1.8653600000", \
                        "0.4552580000, 0.4705930000, 0.5036850000, 0.5719270000, 0.7353520000, 1.1343100000, 2.1097400000", \
                        "0.9973020000, 1.0267100000, 1.0897900000, 1.2119300000, 1.4238800000, 1.8238100000, 2.7988400000", \
                        "2.2521900000, 2.3117500000, 2.4382800000, 2.6794000000, 3.0878700000, 3.7235900000, 4.7461100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0776877000, 0.0861133000, 0.1063210000, 0.1547390000, 0.2716970000, 0.5568900000, 1.2557900000", \
                        "0.0857090000, 0.0941724000, 0.1144490000, 0.1629670000, 0.2800620000, 0.5652330000, 1.2628400000", \
                        "0.1063880000, 0.1149000000, 0.1352760000, 0.1839550000, 0.3012610000, 0.5868710000, 1.2856600000", \
                        "0.1612000000, 0.1705400000, 0.1919400000, 0.2409000000, 0.3585810000, 0.6445220000, 1.3437900000", \
                        "0.2776890000, 0.2919850000, 0.3235230000, 0.3884600000, 0.5186670000, 0.8061010000, 1.5062200000", \
                        "0.4867480000, 0.5128290000, 0.5697050000, 0.6829420000, 0.8881160000, 1.2471200000, 1.9617400000", \
                        "0.8158910000, 0.8677660000, 0.9793470000, 1.1964200000, 1.5748400000, 2.1865400000, 3.1654500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0963879000, 0.1114490000, 0.1485080000, 0.2396880000, 0.4634490000, 1.0081000000, 2.3351900000", \
                        "0.0963968000, 0.1114570000, 0.1485130000, 0.2397010000, 0.4634620000, 1.0081100000, 2.3352000000", \
                        "0.0963721000, 0.1114610000, 0.1485380000, 0.2397330000, 0.4634920000, 1.0081500000, 2.3352100000", \
                        "0.0972228000, 0.1116320000, 0.1483870000, 0.2397950000, 0.4635810000, 1.0082500000, 2.3352600000", \
                        "0.1432710000, 0.1530380000, 0.1790410000, 0.2530840000, 0.4637210000, 1.0084900000, 2.3353900000", \
                        "0.2873790000, 0.3039360000, 0.3392580000, 0.4088230000, 0.5554830000, 1.0211200000, 2.3357000000", \
                        "0.6305330000, 0.6565960000, 0.7138040000, 0.8271700000, 1.0308000000, 1.3816100000, 2.4193400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0648690000, 0.0750940000, 0.1001790000, 0.1617930000, 0.3130930000, 0.6844070000, 1.5953600000", \
                        "0.0648667000, 0.0750881000, 0.1001860000, 0.1617990000, 0.3130880000, 0.6844070000, 1.5953600000", \
                        "0.0647702000, 0.0750397000, 0.1001710000, 0.1617930000, 0.3130920000, 0.6844090000, 1.5953600000", \
                        "0.0726730000, 0.0817735000, 0.1047650000, 0.1633310000, 0.3131030000, 0.6844110000, 1.5953700000", \
                        "0.1137660000, 0.1244600000, 0.1487530000, 0.2030580000, 0.3325160000, 0.6857700000, 1.5953700000", \
                        "0.2213820000, 0.2369830000, 0.2708700000, 0.3391180000, 0.4792540000, 0.7805600000, 1.6100300000", \
                        "0.4758790000, 0.5010420000, 0.5552100000, 0.6612520000, 0.8573660000, 1.2215400000, 1.9548200000");
                }
            }
            internal_power () {
                related_pin : "C1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0093089920, 0.0102791936, 0.0126195200, 0.0182671680, 0.0320144640, 0.0657371840, 0.1484224000", \
                        "0.0091832320, 0.0101688416, 0.0125425600, 0.0182449280, 0.0320624640, 0.0657930240, 0.1483888000", \
                        "0.0089733120, 0.0099587776, 0.0123462400, 0.0181022080, 0.0319991040, 0.0658127040, 0.1485232000", \
                        "0.0087834880, 0.0097482496, 0.0121051360, 0.0178502080, 0.0318018240, 0.0657159040, 0.1485472000", \
                        "0.0086825120, 0.0096320896, 0.0119523040, 0.0176324480, 0.0315296640, 0.0654839040, 0.1484368000", \
                        "0.0086367520, 0.0095774816, 0.0118834240, 0.0175281280, 0.0313472640, 0.0652135040, 0.1481872000", \
                        "0.0086220800, 0.0095583456, 0.0118553440, 0.0174804480, 0.0312703040, 0.0650543040, 0.1479264000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0027612160, 0.0018408096, -0.0004256160, -0.0060126400, -0.0197152960, -0.0534445440, -0.1361133760", \
                        "0.0027232000, 0.0018076576, -0.0004519520, -0.0060217120, -0.0197325120, -0.0534172640, -0.1360387360", \
                        "0.0026411520, 0.0017303136, -0.0005157600, -0.0060652480, -0.0197546560, -0.0534263840, -0.1361176800", \
                        "0.0024998720, 0.0015930976, -0.0006411840, -0.0061643200, -0.0198170240, -0.0534586880, -0.1361379840", \
                        "0.0023445760, 0.0014336736, -0.0008058080, -0.0063242400, -0.0199439840, -0.0535362720, -0.1361777280", \
                        "0.0022475520, 0.0013296096, -0.0009256000, -0.0064704480, -0.0201111200, -0.0536811200, -0.1362679200", \
                        "0.0022090880, 0.0012859936, -0.0009800800, -0.0065470400, -0.0202270080, -0.0538409600, -0.1364227200");
                }
            }
            timing () {
                related_pin : "C1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0780052000, 0.0896015000, 0.1174040000, 0.1842740000, 0.3467670000, 0.7442180000, 1.7196400000", \
                        "0.0875377000, 0.0993015000, 0.1274800000, 0.1949220000, 0.3579770000, 0.7559150000, 1.7309000000", \
                        "0.1161250000, 0.1278670000, 0.1561910000, 0.2241980000, 0.3881250000, 0.7869450000, 1.7627200000", \
                        "0.2012060000, 0.2126760000, 0.2406040000, 0.3084350000, 0.4729430000, 0.8728650000, 1.8499800000", \
                        "0.4237900000, 0.4419210000, 0.4797660000, 0.5516660000, 0.7152610000, 1.1154700000, 2.0938500000", \
                        "0.9326300000, 0.9682110000, 1.0415900000, 1.1766900000, 1.4008600000, 1.8040400000, 2.7819700000", \
                        "2.1139900000, 2.1878000000, 2.3377200000, 2.6074600000, 3.0419700000, 3.6968100000, 4.7282000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0645907000, 0.0730539000, 0.0933187000, 0.1417870000, 0.2587580000, 0.5438940000, 1.2426900000", \
                        "0.0719162000, 0.0804197000, 0.1007660000, 0.1493590000, 0.2665040000, 0.5517360000, 1.2494800000", \
                        "0.0929115000, 0.1014180000, 0.1218410000, 0.1706060000, 0.2879740000, 0.5735620000, 1.2721500000", \
                        "0.1514710000, 0.1611500000, 0.1824970000, 0.2304600000, 0.3479460000, 0.6337750000, 1.3328900000", \
                        "0.2593600000, 0.2758840000, 0.3119700000, 0.3844530000, 0.5186530000, 0.8035190000, 1.5025500000", \
                        "0.4342200000, 0.4642760000, 0.5292980000, 0.6575030000, 0.8872250000, 1.2742100000, 1.9825600000", \
                        "0.6661270000, 0.7247790000, 0.8500910000, 1.0916200000, 1.5100900000, 2.1862100000, 3.2544600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0815428000, 0.0965735000, 0.1335990000, 0.2246760000, 0.4482010000, 0.9940430000, 2.3237200000", \
                        "0.0815309000, 0.0965804000, 0.1336120000, 0.2246930000, 0.4482150000, 0.9940550000, 2.3237300000", \
                        "0.0815189000, 0.0965765000, 0.1336340000, 0.2247170000, 0.4482430000, 0.9940910000, 2.3237500000", \
                        "0.0859607000, 0.0992042000, 0.1338950000, 0.2247830000, 0.4483210000, 0.9941820000, 2.3238000000", \
                        "0.1429690000, 0.1526320000, 0.1749390000, 0.2433910000, 0.4488470000, 0.9943910000, 2.3239300000", \
                        "0.2940810000, 0.3091750000, 0.3425660000, 0.4098150000, 0.5499350000, 1.0091100000, 2.3242500000", \
                        "0.6637410000, 0.6834880000, 0.7317560000, 0.8362090000, 1.0338900000, 1.3803900000, 2.4112000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0646194000, 0.0749038000, 0.1000940000, 0.1617840000, 0.3130890000, 0.6844080000, 1.5953600000", \
                        "0.0645465000, 0.0748569000, 0.1000800000, 0.1617810000, 0.3130880000, 0.6844080000, 1.5953600000", \
                        "0.0629493000, 0.0735527000, 0.0996461000, 0.1617330000, 0.3130960000, 0.6844070000, 1.5953600000", \
                        "0.0781689000, 0.0861911000, 0.1073120000, 0.1633780000, 0.3129810000, 0.6844160000, 1.5953700000", \
                        "0.1358280000, 0.1470990000, 0.1718270000, 0.2251240000, 0.3439890000, 0.6856300000, 1.5953900000", \
                        "0.2713640000, 0.2891430000, 0.3273060000, 0.4029050000, 0.5479870000, 0.8316390000, 1.6172300000", \
                        "0.5897670000, 0.6189050000, 0.6803250000, 0.7999210000, 1.0170700000, 1.4125200000, 2.1265100000");
                }
            }
        }
    }
}
