/* yokecells__ss_100C_1v60: written by yokechar (char/) from the cells' charjobs (celldef.py charjob: cell.yaml
   and spec/yokecells.yaml). Model section ss, 100 C, 1.6 V. Units: ns, pF, V, mA,
   leakage nW, internal energy pJ (= V * mA * ns). Do not edit: run `make char lib-update`. */
library ("yokecells__ss_100C_1v60") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    operating_conditions ("ss_100C_1v60") {
        process : 1.0000000000;
        temperature : 100.0000000000;
        voltage : 1.6000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.6000000000);
    voltage_map ("VPWR", 1.6000000000);
    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    lu_table_template ("delay_template_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
    }
    power_lut_template ("energy_template_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
    }
    power_lut_template ("input_energy_template_7") {
        variable_1 : "input_transition_time";
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
    }
    cell ("yokecells__c2_1") {
        /* netlist: build/cells/yokecells__c2_1/pex/yokecells__c2_1.pex.spice */
        area : 11.2608000000;
        cell_leakage_power : 0.0129487533;
        leakage_power () {
            value : 0.0105561232;
            when : "!A&!B&!Q";
        }
        leakage_power () {
            value : 0.0156644736;
            when : "A&!B&!Q";
        }
        leakage_power () {
            value : 0.0163610784;
            when : "!A&B&!Q";
        }
        leakage_power () {
            value : 0.0112138512;
            when : "A&B&Q";
        }
        leakage_power () {
            value : 0.0115813664;
            when : "!A&B&Q";
        }
        leakage_power () {
            value : 0.0123156272;
            when : "A&!B&Q";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0047295125;
            rise_capacitance : 0.0047329500;
            fall_capacitance : 0.0047260750;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0047043969;
            rise_capacitance : 0.0046895063;
            fall_capacitance : 0.0047192875;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : "output";
            state_function : "IQ";
            max_capacitance : 0.0521950000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0109951840, 0.0110842464, 0.0112505088, 0.0115148608, 0.0118249280, 0.0120743360, 0.0122379200", \
                           "0.0108461600, 0.0109354944, 0.0111033088, 0.0113724608, 0.0116926080, 0.0119492160, 0.0121112000", \
                           "0.0106783840, 0.0107661024, 0.0109298688, 0.0111967808, 0.0115249280, 0.0117980160, 0.0119662400", \
                           "0.0104565600, 0.0105344384, 0.0106815488, 0.0109270208, 0.0112562880, 0.0115730560, 0.0117876800", \
                           "0.0100410400, 0.0101084384, 0.0102373888, 0.0104609408, 0.0107913280, 0.0111706560, 0.0114854400", \
                           "0.0096293120, 0.0096840224, 0.0097898368, 0.0099791808, 0.0102790080, 0.0106773760, 0.0110873600", \
                           "0.0094445440, 0.0094867904, 0.0095700608, 0.0097222208, 0.0099732480, 0.0103372160, 0.0107784000");
                }
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0242179200, 0.0243016000, 0.0244576000, 0.0247056000, 0.0249939200, 0.0252169600, 0.0253550400", \
                           "0.0240675200, 0.0241520000, 0.0243094400, 0.0245619200, 0.0248544000, 0.0250806400, 0.0252193600", \
                           "0.0239156800, 0.0240006400, 0.0241593600, 0.0244132800, 0.0247124800, 0.0249436800, 0.0250841600", \
                           "0.0237470400, 0.0238272000, 0.0239830400, 0.0242324800, 0.0245328000, 0.0247756800, 0.0249227200", \
                           "0.0235796800, 0.0236552000, 0.0237939200, 0.0240249600, 0.0243217600, 0.0245883200, 0.0247681600", \
                           "0.0232822400, 0.0233460800, 0.0234699200, 0.0236836800, 0.0239899200, 0.0243195200, 0.0245876800", \
                           "0.0230545600, 0.0231049600, 0.0232043200, 0.0233838400, 0.0236652800, 0.0240219200, 0.0243784000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0119722080, 0.0120621664, 0.0122325888, 0.0125046208, 0.0128210880, 0.0130615360, 0.0132035200", \
                           "0.0119177760, 0.0120084864, 0.0121818688, 0.0124609408, 0.0127943680, 0.0130477760, 0.0131864000", \
                           "0.0117757760, 0.0118645664, 0.0120341888, 0.0123137408, 0.0126633280, 0.0129456960, 0.0130931200", \
                           "0.0114766720, 0.0115544544, 0.0117007488, 0.0119462208, 0.0122847680, 0.0126196160, 0.0128328000", \
                           "0.0108256000, 0.0108880544, 0.0110081088, 0.0112201408, 0.0115460480, 0.0119472960, 0.0122995200", \
                           "0.0102362880, 0.0102856384, 0.0103828288, 0.0105587008, 0.0108450880, 0.0112431360, 0.0116816000", \
                           "0.0100876640, 0.0101253024, 0.0101999488, 0.0103388608, 0.0105722880, 0.0109216960, 0.0113656000");
                }
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0239947200, 0.0240830400, 0.0242408000, 0.0244934400, 0.0247784000, 0.0249872000, 0.0251065600", \
                           "0.0238283200, 0.0239113600, 0.0240760000, 0.0243326400, 0.0246256000, 0.0248406400, 0.0249600000", \
                           "0.0235497600, 0.0236385600, 0.0237980800, 0.0240584000, 0.0243593600, 0.0245804800, 0.0247017600", \
                           "0.0231947200, 0.0232772800, 0.0234307200, 0.0236809600, 0.0239819200, 0.0242168000, 0.0243465600", \
                           "0.0228619200, 0.0229344000, 0.0230680000, 0.0232883200, 0.0235763200, 0.0238401600, 0.0240124800", \
                           "0.0225089600, 0.0225681600, 0.0226798400, 0.0228772800, 0.0231678400, 0.0234971200, 0.0237761600", \
                           "0.0224832000, 0.0225275200, 0.0226156800, 0.0227792000, 0.0230438400, 0.0233934400, 0.0237574400");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1879518000, 0.1953457000, 0.2108165000, 0.2427307000, 0.3085585000, 0.4468585000, 0.7431800000", \
                           "0.1930655000, 0.2004626000, 0.2159386000, 0.2478813000, 0.3137684000, 0.4520965000, 0.7483544000", \
                           "0.2036196000, 0.2110048000, 0.2264639000, 0.2583960000, 0.3243479000, 0.4627963000, 0.7590836000", \
                           "0.2263816000, 0.2336985000, 0.2490270000, 0.2808000000, 0.3467510000, 0.4855130000, 0.7821413000", \
                           "0.2759288000, 0.2831996000, 0.2984359000, 0.3300813000, 0.3960473000, 0.5352710000, 0.8326520000", \
                           "0.3641200000, 0.3715856000, 0.3871180000, 0.4190576000, 0.4851827000, 0.6247569000, 0.9227087000", \
                           "0.4948442000, 0.5028164000, 0.5191557000, 0.5520348000, 0.6186640000, 0.7581167000, 1.0564910000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0749946300, 0.0832291800, 0.1012123000, 0.1407195000, 0.2276704000, 0.4181098000, 0.8325808000", \
                           "0.0749807800, 0.0832134700, 0.1011926000, 0.1406914000, 0.2276301000, 0.4180495000, 0.8324881000", \
                           "0.0749772100, 0.0832110000, 0.1011938000, 0.1406865000, 0.2276182000, 0.4180296000, 0.8324529000", \
                           "0.0750386500, 0.0832775000, 0.1012590000, 0.1407404000, 0.2276382000, 0.4180265000, 0.8324455000", \
                           "0.0758422200, 0.0839760100, 0.1017885000, 0.1410435000, 0.2277339000, 0.4180282000, 0.8324342000", \
                           "0.0798504800, 0.0878047300, 0.1052120000, 0.1436633000, 0.2293998000, 0.4187623000, 0.8325626000", \
                           "0.0891327600, 0.0966516000, 0.1131612000, 0.1499843000, 0.2332365000, 0.4205403000, 0.8337624000");
                }
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.2993263000, 0.3049663000, 0.3162060000, 0.3375115000, 0.3764500000, 0.4486556000, 0.5913100000", \
                           "0.3042037000, 0.3098566000, 0.3211185000, 0.3424600000, 0.3814404000, 0.4536725000, 0.5963292000", \
                           "0.3167013000, 0.3223500000, 0.3336136000, 0.3549743000, 0.3939983000, 0.4662706000, 0.6089444000", \
                           "0.3449164000, 0.3505388000, 0.3617583000, 0.3830701000, 0.4220869000, 0.4943935000, 0.6370958000", \
                           "0.4085234000, 0.4141045000, 0.4252496000, 0.4464719000, 0.4854742000, 0.5578827000, 0.7007009000", \
                           "0.5503163000, 0.5560339000, 0.5674003000, 0.5889490000, 0.6284266000, 0.7014102000, 0.8447059000", \
                           "0.8131162000, 0.8196240000, 0.8325221000, 0.8567491000, 0.9001857000, 0.9776889000, 1.1243680000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0630056500, 0.0670044200, 0.0754823500, 0.0932463900, 0.1304213000, 0.2099615000, 0.3861366000", \
                           "0.0630005300, 0.0669961000, 0.0754717600, 0.0932347200, 0.1304041000, 0.2099381000, 0.3861038000", \
                           "0.0629986700, 0.0669968100, 0.0754621300, 0.0932275700, 0.1303906000, 0.2099224000, 0.3860948000", \
                           "0.0630014400, 0.0669981100, 0.0754808100, 0.0932384400, 0.1303939000, 0.2099150000, 0.3860888000", \
                           "0.0630759900, 0.0670894900, 0.0755852300, 0.0933661400, 0.1304931000, 0.2099536000, 0.3860906000", \
                           "0.0659599200, 0.0698561000, 0.0781146300, 0.0954885600, 0.1319296000, 0.2106975000, 0.3863456000", \
                           "0.0795086500, 0.0834987000, 0.0919288800, 0.1094107000, 0.1454631000, 0.2220761000, 0.3935865000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1887132000, 0.1961262000, 0.2116391000, 0.2436290000, 0.3095300000, 0.4477948000, 0.7439865000", \
                           "0.1936714000, 0.2010883000, 0.2166094000, 0.2486486000, 0.3146620000, 0.4530014000, 0.7491305000", \
                           "0.2049937000, 0.2123930000, 0.2278843000, 0.2599061000, 0.3260211000, 0.4645522000, 0.7607116000", \
                           "0.2308895000, 0.2382064000, 0.2535305000, 0.2853036000, 0.3513227000, 0.4902211000, 0.7868417000", \
                           "0.2883976000, 0.2956240000, 0.3107875000, 0.3423385000, 0.4082640000, 0.5476422000, 0.8452964000", \
                           "0.3828095000, 0.3901671000, 0.4055268000, 0.4372895000, 0.5034554000, 0.6432972000, 0.9414185000", \
                           "0.5134866000, 0.5212019000, 0.5370637000, 0.5692166000, 0.6351324000, 0.7743559000, 1.0731880000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0750022700, 0.0832377300, 0.1012280000, 0.1407334000, 0.2276914000, 0.4181508000, 0.8326376000", \
                           "0.0749882100, 0.0832216000, 0.1012057000, 0.1407022000, 0.2276479000, 0.4180933000, 0.8325603000", \
                           "0.0749792900, 0.0832118000, 0.1011964000, 0.1406876000, 0.2276191000, 0.4180483000, 0.8324930000", \
                           "0.0750306500, 0.0832691100, 0.1012596000, 0.1407417000, 0.2276377000, 0.4180305000, 0.8324548000", \
                           "0.0756936700, 0.0838625900, 0.1017237000, 0.1410140000, 0.2277184000, 0.4180169000, 0.8324278000", \
                           "0.0797010300, 0.0876501500, 0.1051027000, 0.1437548000, 0.2298976000, 0.4192722000, 0.8325537000", \
                           "0.0896986300, 0.0969167700, 0.1130071000, 0.1494991000, 0.2329035000, 0.4208681000, 0.8348271000");
                }
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.2956389000, 0.3013297000, 0.3126524000, 0.3340613000, 0.3730817000, 0.4453209000, 0.5880027000", \
                           "0.2989948000, 0.3046922000, 0.3160348000, 0.3374877000, 0.3765682000, 0.4488461000, 0.5915256000", \
                           "0.3081798000, 0.3138487000, 0.3251540000, 0.3465834000, 0.3856797000, 0.4579840000, 0.6006648000", \
                           "0.3336402000, 0.3392636000, 0.3504861000, 0.3718101000, 0.4108489000, 0.4831640000, 0.6258573000", \
                           "0.4004499000, 0.4060150000, 0.4171290000, 0.4383060000, 0.4772781000, 0.5496916000, 0.6925173000", \
                           "0.5607359000, 0.5663554000, 0.5775706000, 0.5989407000, 0.6382783000, 0.7112192000, 0.8545370000", \
                           "0.8498217000, 0.8563453000, 0.8691068000, 0.8927257000, 0.9349759000, 1.0112110000, 1.1575470000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0630232600, 0.0670256100, 0.0755040800, 0.0932696700, 0.1304578000, 0.2100285000, 0.3862286000", \
                           "0.0630064500, 0.0670026000, 0.0754777100, 0.0932380200, 0.1304196000, 0.2099771000, 0.3861610000", \
                           "0.0630010400, 0.0669906400, 0.0754649500, 0.0932198600, 0.1303912000, 0.2099431000, 0.3861215000", \
                           "0.0630056700, 0.0670062900, 0.0754827900, 0.0932454900, 0.1304029000, 0.2099325000, 0.3861024000", \
                           "0.0630953100, 0.0671150800, 0.0756175900, 0.0934124900, 0.1305414000, 0.2099856000, 0.3861049000", \
                           "0.0657569900, 0.0696471400, 0.0779074200, 0.0952592500, 0.1318026000, 0.2106339000, 0.3863131000", \
                           "0.0852014100, 0.0885144300, 0.0956360700, 0.1111541000, 0.1453242000, 0.2214028000, 0.3940904000");
                }
            }
        }
        statetable ("A B", "IQ") {
            table : "L L : - : L, \
                     H H : - : H, \
                     L H : - : N, \
                     H L : - : N";
        }
    }
    cell ("yokecells__gsrf2_1") {
        /* netlist: build/cells/yokecells__gsrf2_1/pex/yokecells__gsrf2_1.pex.spice */
        area : 15.0144000000;
        cell_leakage_power : 0.0244117557;
        leakage_power () {
            value : 0.0187044115;
            when : "!S&R&!Q";
        }
        leakage_power () {
            value : 0.0294656736;
            when : "!S&!R&!Q";
        }
        leakage_power () {
            value : 0.0200121744;
            when : "S&!R&Q";
        }
        leakage_power () {
            value : 0.0294647632;
            when : "!S&!R&Q";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0040980156;
            rise_capacitance : 0.0070597500;
            fall_capacitance : 0.0011362812;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("input_energy_template_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0001965312, 0.0001965552, 0.0001967520, 0.0001967184, 0.0001967168, 0.0001967264, 0.0001967520");
                }
            }
        }
        pin ("R") {
            direction : "input";
            capacitance : 0.0039745813;
            rise_capacitance : 0.0070306875;
            fall_capacitance : 0.0009184750;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("input_energy_template_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0002034080, 0.0002033856, 0.0002035904, 0.0002035792, 0.0002035776, 0.0002035904, 0.0002036144");
                }
            }
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : "output";
            state_function : "IQ";
            max_capacitance : 0.0521950000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0163202400, 0.0162466112, 0.0161335744, 0.0159925504, 0.0158502240, 0.0157390880, 0.0156936000", \
                           "0.0163008000, 0.0162273312, 0.0161146144, 0.0159739904, 0.0158322240, 0.0157216480, 0.0156768000", \
                           "0.0162348800, 0.0161614112, 0.0160487744, 0.0159083904, 0.0157668640, 0.0156566080, 0.0156120000", \
                           "0.0164169600, 0.0163378112, 0.0162148544, 0.0160595904, 0.0159022240, 0.0157745280, 0.0157096000", \
                           "0.0171259200, 0.0170238112, 0.0168634944, 0.0166566304, 0.0164463040, 0.0162673280, 0.0161448000", \
                           "0.0186722400, 0.0185190112, 0.0182729344, 0.0179487104, 0.0176103040, 0.0173071680, 0.0170560000", \
                           "0.0220950400, 0.0218830912, 0.0215277344, 0.0210372704, 0.0204867840, 0.0199322880, 0.0193768000");
                }
            }
            internal_power () {
                related_pin : "R";
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0145603200, 0.0146115200, 0.0145287200, 0.0141953600, 0.0137012000, 0.0130828800, 0.0122714400", \
                           "0.0145373600, 0.0145869600, 0.0145039200, 0.0141732800, 0.0136832800, 0.0130695200, 0.0122608800", \
                           "0.0144758400, 0.0145284000, 0.0144561600, 0.0141453600, 0.0136733600, 0.0130619200, 0.0122496800", \
                           "0.0147504800, 0.0148634400, 0.0149156000, 0.0147468000, 0.0143236800, 0.0136148800, 0.0126856800", \
                           "0.0154480000, 0.0155829600, 0.0157315200, 0.0157911200, 0.0155931200, 0.0149531200, 0.0139232000", \
                           "0.0167338400, 0.0168561600, 0.0170020000, 0.0171144800, 0.0171120800, 0.0168309600, 0.0160324800", \
                           "0.0196889600, 0.0197918400, 0.0199331200, 0.0200900800, 0.0202068800, 0.0201705600, 0.0197824800");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("1.4051070000, 1.4597360000, 1.5592390000, 1.7227240000, 1.9565640000, 2.2291870000, 2.5445600000", \
                           "1.3984610000, 1.4530400000, 1.5524280000, 1.7156630000, 1.9490840000, 2.2212580000, 2.5365250000", \
                           "1.3948140000, 1.4493680000, 1.5486960000, 1.7118050000, 1.9450430000, 2.2170310000, 2.5322410000", \
                           "1.5000900000, 1.5563700000, 1.6595820000, 1.8307320000, 2.0771030000, 2.3631060000, 2.6817900000", \
                           "1.8077220000, 1.8721880000, 1.9914450000, 2.1909850000, 2.4786450000, 2.8062750000, 3.1367560000", \
                           "2.4301390000, 2.5080540000, 2.6530050000, 2.8964510000, 3.2463740000, 3.6361400000, 3.9871720000", \
                           "3.9011630000, 3.9893670000, 4.1550930000, 4.4351710000, 4.8386260000, 5.2852600000, 5.6580130000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.3667273000, 0.3999186000, 0.4563188000, 0.5343583000, 0.6052491000, 0.6400863000, 0.8657201000", \
                           "0.3661836000, 0.3993264000, 0.4556147000, 0.5334393000, 0.6041355000, 0.6391989000, 0.8654106000", \
                           "0.3659410000, 0.3990475000, 0.4552647000, 0.5329645000, 0.6035624000, 0.6387473000, 0.8652518000", \
                           "0.3831960000, 0.4181081000, 0.4783262000, 0.5627653000, 0.6385745000, 0.6662370000, 0.8749592000", \
                           "0.4597345000, 0.5008294000, 0.5721478000, 0.6713251000, 0.7533115000, 0.7525586000, 0.9060935000", \
                           "0.6476858000, 0.6910769000, 0.7678133000, 0.8743686000, 0.9509966000, 0.8986331000, 0.9613745000", \
                           "0.9335807000, 0.9695781000, 1.0359570000, 1.1297200000, 1.1841330000, 1.0733610000, 1.0346320000");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1576486000, 0.2362642000, 2.0331420000, 2.0585370000, 2.1053400000, 2.2055920000, 2.3880720000", \
                           "0.1530155000, 0.2299868000, 2.0251420000, 2.0513450000, 2.0987930000, 2.1993790000, 2.3819840000", \
                           "0.1487110000, 0.2237944000, 2.0270450000, 2.0573360000, 2.1074160000, 2.2086330000, 2.3910560000", \
                           "0.1677698000, 0.2821228000, 2.2228850000, 2.2752250000, 2.3373300000, 2.4393790000, 2.6178570000", \
                           "0.2888179000, 2.6451640000, 2.7343320000, 2.8320500000, 2.9375980000, 3.0624950000, 3.2420360000", \
                           "3.4001870000, 3.4898070000, 3.6156430000, 3.7696060000, 3.9480480000, 4.1389590000, 4.3500220000", \
                           "4.9862500000, 5.0898710000, 5.2506660000, 5.4733540000, 5.7492050000, 6.0463640000, 6.3443090000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("1.9849870000, 2.0101030000, 2.0194730000, 1.9663090000, 0.3837922000, 0.4177369000, 0.5658764000", \
                           "1.9810420000, 2.0062450000, 2.0161050000, 1.9642370000, 0.3845649000, 0.4178692000, 0.5659018000", \
                           "1.9823770000, 2.0090350000, 2.0220170000, 1.9738810000, 0.3821969000, 0.4171658000, 0.5656576000", \
                           "2.1342820000, 2.1708390000, 2.2004840000, 2.1572610000, 0.3462042000, 0.4074808000, 0.5627103000", \
                           "2.5770330000, 2.6274410000, 2.6739790000, 2.5345510000, 0.3143794000, 0.3928150000, 0.5568414000", \
                           "3.3758730000, 3.4334150000, 3.4524120000, 0.2799077000, 0.3066907000, 0.3847760000, 0.5512833000", \
                           "0.2675876000, 0.2693203000, 0.2713880000, 0.2773593000, 0.3050193000, 0.3825494000, 0.5480840000");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            state_function : "!IQ";
            max_capacitance : 0.0521950000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "S";
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0163201600, 0.0164460000, 0.0165288000, 0.0163654400, 0.0158327200, 0.0149960800, 0.0139217600", \
                           "0.0163006400, 0.0164258400, 0.0165092800, 0.0163456800, 0.0158157600, 0.0149820000, 0.0139100800", \
                           "0.0162346400, 0.0163620000, 0.0164545600, 0.0163099200, 0.0158001600, 0.0149732800, 0.0139009600", \
                           "0.0164166400, 0.0165593600, 0.0167037600, 0.0167027200, 0.0163521600, 0.0155543200, 0.0144228000", \
                           "0.0171256000, 0.0172760800, 0.0174567200, 0.0175747200, 0.0174830400, 0.0169658400, 0.0159028800", \
                           "0.0186697600, 0.0188179200, 0.0190053600, 0.0191758400, 0.0192512000, 0.0190853600, 0.0183896000", \
                           "0.0220912800, 0.0222200000, 0.0224029600, 0.0226202400, 0.0228130400, 0.0228521600, 0.0225426400");
                }
            }
            internal_power () {
                related_pin : "R";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0145604000, 0.0145346912, 0.0144955744, 0.0144487104, 0.0144106240, 0.0144015680, 0.0144400000", \
                           "0.0145374400, 0.0145122112, 0.0144739744, 0.0144281504, 0.0143911840, 0.0143830080, 0.0144224000", \
                           "0.0144759200, 0.0144506912, 0.0144123744, 0.0143663904, 0.0143295040, 0.0143214080, 0.0143608000", \
                           "0.0147504800, 0.0147081312, 0.0146436544, 0.0145678304, 0.0145039840, 0.0144722080, 0.0144896000", \
                           "0.0154480800, 0.0153873312, 0.0152896544, 0.0151661504, 0.0150522240, 0.0149701280, 0.0149312000", \
                           "0.0167340000, 0.0166503712, 0.0165097344, 0.0163127104, 0.0161083840, 0.0159311680, 0.0157840000", \
                           "0.0196896000, 0.0195768512, 0.0193799744, 0.0190828704, 0.0187242240, 0.0183436480, 0.0179352000");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1663738000, 0.2579011000, 2.4728330000, 2.4931100000, 2.5183070000, 2.5928500000, 2.7526650000", \
                           "0.1616164000, 0.2507234000, 2.4646450000, 2.4856730000, 2.5114800000, 2.5863210000, 2.7462480000", \
                           "0.1568531000, 0.2424556000, 2.4649000000, 2.4908040000, 2.5201660000, 2.5961790000, 2.7560850000", \
                           "0.1761074000, 0.3234176000, 2.6635980000, 2.7166020000, 2.7696210000, 2.8548310000, 3.0137210000", \
                           "3.0621940000, 3.1342010000, 3.2280180000, 3.3295800000, 3.4376160000, 3.5625710000, 3.7322830000", \
                           "3.9877060000, 4.0843650000, 4.2207930000, 4.3873890000, 4.5802950000, 4.7857380000, 5.0014730000", \
                           "5.7345470000, 5.8471510000, 6.0228910000, 6.2677860000, 6.5733300000, 6.9000610000, 7.2169820000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("2.4081200000, 2.4344280000, 2.4453070000, 2.3873550000, 0.3348617000, 0.4013984000, 0.5572276000", \
                           "2.4035420000, 2.4299810000, 2.4415610000, 2.3850430000, 0.3352209000, 0.4015058000, 0.5572569000", \
                           "2.4028120000, 2.4309080000, 2.4461910000, 2.3946640000, 0.3342564000, 0.4010132000, 0.5570471000", \
                           "2.5662710000, 2.6039690000, 2.6351020000, 2.5938660000, 0.3188472000, 0.3937006000, 0.5542087000", \
                           "3.0606660000, 3.1150630000, 3.1674020000, 3.0737440000, 0.3065104000, 0.3836080000, 0.5487642000", \
                           "3.9647450000, 4.0308780000, 4.0728440000, 0.2792144000, 0.3035659000, 0.3789644000, 0.5441624000", \
                           "0.2701439000, 0.2719390000, 0.2737967000, 0.2784476000, 0.3029940000, 0.3779560000, 0.5419643000");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("1.2128150000, 1.2620710000, 1.3521420000, 1.5003430000, 1.7130290000, 1.9681100000, 2.2885430000", \
                           "1.2064050000, 1.2555920000, 1.3455300000, 1.4935050000, 1.7058390000, 1.9605250000, 2.2808480000", \
                           "1.2039320000, 1.2531030000, 1.3430060000, 1.4909300000, 1.7032420000, 1.9579580000, 2.2783160000", \
                           "1.3080740000, 1.3593340000, 1.4531620000, 1.6082670000, 1.8326770000, 2.1014220000, 2.4261320000", \
                           "1.6054670000, 1.6637450000, 1.7716920000, 1.9528650000, 2.2168930000, 2.5278060000, 2.8669040000", \
                           "2.1774170000, 2.2493410000, 2.3834120000, 2.6096860000, 2.9387210000, 3.3169660000, 3.6831350000", \
                           "3.5091230000, 3.5954750000, 3.7572910000, 4.0311600000, 4.4289980000, 4.8812610000, 5.2838260000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.3175282000, 0.3472628000, 0.3973579000, 0.4665118000, 0.5339022000, 0.5928162000, 0.8528630000", \
                           "0.3169664000, 0.3466664000, 0.3966965000, 0.4657365000, 0.5330160000, 0.5920970000, 0.8526053000", \
                           "0.3169549000, 0.3466514000, 0.3966687000, 0.4656829000, 0.5329453000, 0.5920453000, 0.8525854000", \
                           "0.3357198000, 0.3665666000, 0.4189635000, 0.4922500000, 0.5638058000, 0.6169480000, 0.8615486000", \
                           "0.3969189000, 0.4333081000, 0.4962566000, 0.5849438000, 0.6659604000, 0.6957875000, 0.8905499000", \
                           "0.5459048000, 0.5877590000, 0.6608756000, 0.7630316000, 0.8459036000, 0.8317725000, 0.9432564000", \
                           "0.7811014000, 0.8232144000, 0.8976552000, 1.0011270000, 1.0735860000, 1.0060990000, 1.0172650000");
                }
            }
        }
        statetable ("S R", "IQ") {
            table : "H L : - : H, \
                     L H : - : L, \
                     L L : - : N, \
                     H H : - : X";
        }
    }
    cell ("yokecells__tie_1") {
        /* netlist: build/cells/yokecells__tie_1/pex/yokecells__tie_1.pex.spice */
        area : 5.0048000000;
        cell_leakage_power : 0.0000000222;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("HI") {
            direction : "output";
            function : "1";
            max_capacitance : 0.0521950000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
            max_capacitance : 0.0521950000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
