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
        cell_leakage_power : 0.0129487712;
        leakage_power () {
            value : 0.0105561296;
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
            value : 0.0112139520;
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
        cell_leakage_power : 0.0244117809;
        leakage_power () {
            value : 0.0187044275;
            when : "!S&R&!Q";
        }
        leakage_power () {
            value : 0.0294659328;
            when : "!S&!R&!Q";
        }
        leakage_power () {
            value : 0.0200119952;
            when : "S&!R&Q";
        }
        leakage_power () {
            value : 0.0294647680;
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
            capacitance : 0.0040969250;
            rise_capacitance : 0.0070634375;
            fall_capacitance : 0.0011304125;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("input_energy_template_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0001806832, 0.0001807040, 0.0001809136, 0.0001808704, 0.0001808704, 0.0001808800, 0.0001809056");
                }
            }
        }
        pin ("R") {
            direction : "input";
            capacitance : 0.0039738625;
            rise_capacitance : 0.0070292500;
            fall_capacitance : 0.0009184750;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("input_energy_template_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0002034080, 0.0002033904, 0.0002035824, 0.0002035776, 0.0002035776, 0.0002035904, 0.0002036144");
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
                    values("0.0159432800, 0.0158700512, 0.0157581344, 0.0156177504, 0.0154751840, 0.0153678880, 0.0153312000", \
                           "0.0159233600, 0.0158502112, 0.0157386944, 0.0155986304, 0.0154566240, 0.0153499680, 0.0153136000", \
                           "0.0158580000, 0.0157849312, 0.0156734144, 0.0155336704, 0.0153919840, 0.0152856480, 0.0152496000", \
                           "0.0160398400, 0.0159616512, 0.0158407744, 0.0156876704, 0.0155311040, 0.0154081280, 0.0153528000", \
                           "0.0166927200, 0.0165947712, 0.0164411744, 0.0162423104, 0.0160377440, 0.0158667680, 0.0157592000", \
                           "0.0180608800, 0.0179147712, 0.0176815744, 0.0173753504, 0.0170556640, 0.0167744480, 0.0165544000", \
                           "0.0211246400, 0.0209152512, 0.0205662144, 0.0200887904, 0.0195590240, 0.0190402080, 0.0185464000");
                }
            }
            internal_power () {
                related_pin : "R";
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0142908800, 0.0143058400, 0.0141675200, 0.0137788000, 0.0132702400, 0.0127154400, 0.0120052800", \
                           "0.0142675200, 0.0142805600, 0.0141428000, 0.0137565600, 0.0132530400, 0.0127024000, 0.0119955200", \
                           "0.0142020000, 0.0142175200, 0.0140904800, 0.0137236800, 0.0132377600, 0.0126918400, 0.0119820000", \
                           "0.0144908000, 0.0145592000, 0.0145290400, 0.0142776000, 0.0138394400, 0.0131966400, 0.0123619200", \
                           "0.0151839200, 0.0153093600, 0.0154377600, 0.0154495200, 0.0151693600, 0.0144653600, 0.0134572800", \
                           "0.0162869600, 0.0163968000, 0.0165249600, 0.0166125600, 0.0165676000, 0.0162018400, 0.0153279200", \
                           "0.0187986400, 0.0188859200, 0.0190030400, 0.0191256800, 0.0191998400, 0.0191144800, 0.0186464800");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("1.3745980000, 1.4272370000, 1.5228220000, 1.6786300000, 1.8992150000, 2.1554410000, 2.4646110000", \
                           "1.3680140000, 1.4206040000, 1.5160930000, 1.6717010000, 1.8919330000, 2.1477670000, 2.4568620000", \
                           "1.3643470000, 1.4169080000, 1.5123450000, 1.6678550000, 1.8879360000, 2.1436050000, 2.4526570000", \
                           "1.4657050000, 1.5196150000, 1.6179950000, 1.7799080000, 2.0112010000, 2.2791680000, 2.5907830000", \
                           "1.7528360000, 1.8135080000, 1.9255830000, 2.1125790000, 2.3812210000, 2.6870400000, 3.0079300000", \
                           "2.3081140000, 2.3814510000, 2.5178760000, 2.7468320000, 3.0751830000, 3.4401120000, 3.7783500000", \
                           "3.5916390000, 3.6761030000, 3.8350020000, 4.1038060000, 4.4904400000, 4.9159910000, 5.2750790000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.3574983000, 0.3886938000, 0.4411120000, 0.5121507000, 0.5749007000, 0.6125065000, 0.8548591000", \
                           "0.3569734000, 0.3881405000, 0.4404835000, 0.5113629000, 0.5739398000, 0.6117317000, 0.8545971000", \
                           "0.3567264000, 0.3878653000, 0.4401600000, 0.5109427000, 0.5734263000, 0.6113240000, 0.8544595000", \
                           "0.3721487000, 0.4044192000, 0.4595353000, 0.5357803000, 0.6034314000, 0.6351033000, 0.8625519000", \
                           "0.4350462000, 0.4733089000, 0.5395548000, 0.6312207000, 0.7066904000, 0.7125412000, 0.8894330000", \
                           "0.6044242000, 0.6458756000, 0.7189991000, 0.8200217000, 0.8922599000, 0.8483818000, 0.9390672000", \
                           "0.8879554000, 0.9233338000, 0.9885201000, 1.0800970000, 1.1318530000, 1.0254890000, 1.0101290000");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1644504000, 0.2514451000, 1.9011070000, 1.9200490000, 1.9624950000, 2.0616520000, 2.2453940000", \
                           "0.1597077000, 0.2446301000, 1.8931410000, 1.9129700000, 1.9561400000, 2.0556470000, 2.2395270000", \
                           "0.1550309000, 0.2373074000, 1.8935640000, 1.9175100000, 1.9632770000, 2.0634280000, 2.2471300000", \
                           "0.1745549000, 0.3085358000, 2.0753310000, 2.1176930000, 2.1727470000, 2.2721530000, 2.4511120000", \
                           "2.3932920000, 2.4586930000, 2.5420130000, 2.6299540000, 2.7229810000, 2.8380690000, 3.0140910000", \
                           "3.1190050000, 3.2041020000, 3.3229800000, 3.4668990000, 3.6320510000, 3.8082600000, 4.0088930000", \
                           "4.5055720000, 4.6029740000, 4.7539100000, 4.9619580000, 5.2181880000, 5.4937590000, 5.7722210000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("1.8750490000, 1.8948740000, 1.8946740000, 1.8278450000, 0.4211898000, 0.4262541000, 0.5688079000", \
                           "1.8712570000, 1.8911330000, 1.8915050000, 1.8260430000, 0.4222476000, 0.4263995000, 0.5688321000", \
                           "1.8714450000, 1.8927540000, 1.8962600000, 1.8346750000, 0.4194392000, 0.4256810000, 0.5685964000", \
                           "2.0064910000, 2.0381940000, 2.0579600000, 1.9993020000, 0.3718828000, 0.4153606000, 0.5657590000", \
                           "2.3960730000, 2.4420990000, 2.4807680000, 2.3259500000, 0.3231488000, 0.3984300000, 0.5598898000", \
                           "3.0943320000, 3.1462600000, 3.1537530000, 0.2847063000, 0.3101530000, 0.3879089000, 0.5539101000", \
                           "0.2724630000, 0.2736331000, 0.2750089000, 0.2802984000, 0.3072555000, 0.3844292000, 0.5499976000");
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
                    values("0.0159431200, 0.0160423200, 0.0160560800, 0.0157608000, 0.0151608800, 0.0143551200, 0.0133452000", \
                           "0.0159232000, 0.0160212000, 0.0160340000, 0.0157392000, 0.0151425600, 0.0143414400, 0.0133343200", \
                           "0.0158578400, 0.0159570400, 0.0159791200, 0.0157060000, 0.0151303200, 0.0143346400, 0.0133255200", \
                           "0.0160395200, 0.0161644800, 0.0162726400, 0.0161897600, 0.0157433600, 0.0149156800, 0.0138153600", \
                           "0.0166922400, 0.0168294400, 0.0169900000, 0.0170763200, 0.0169239200, 0.0163142400, 0.0152033600", \
                           "0.0180596000, 0.0181894400, 0.0183531200, 0.0184961600, 0.0185353600, 0.0183053600, 0.0175180000", \
                           "0.0211210400, 0.0212324800, 0.0213905600, 0.0215748800, 0.0217276800, 0.0217232800, 0.0213492800");
                }
            }
            internal_power () {
                related_pin : "R";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0142909600, 0.0142795712, 0.0142658144, 0.0142552704, 0.0142557440, 0.0142782080, 0.0143384000", \
                           "0.0142676000, 0.0142563712, 0.0142429344, 0.0142329504, 0.0142343040, 0.0142578080, 0.0143184000", \
                           "0.0142020800, 0.0141908512, 0.0141773344, 0.0141672704, 0.0141688640, 0.0141930080, 0.0142544000", \
                           "0.0144908000, 0.0144695712, 0.0144366944, 0.0143967104, 0.0143655840, 0.0143610880, 0.0144000000", \
                           "0.0151838400, 0.0151333312, 0.0150545344, 0.0149591104, 0.0148749440, 0.0148213280, 0.0148096000", \
                           "0.0162869600, 0.0162161312, 0.0160970944, 0.0159358304, 0.0157751040, 0.0156418880, 0.0155400000", \
                           "0.0187988800, 0.0187045312, 0.0185382144, 0.0182863104, 0.0179887840, 0.0176791680, 0.0173552000");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1725091000, 0.2700452000, 2.3683080000, 2.3741360000, 2.3890950000, 2.4601090000, 2.6200650000", \
                           "0.1676719000, 0.2624413000, 2.3601960000, 2.3667480000, 2.3824070000, 2.4537560000, 2.6138410000", \
                           "0.1627040000, 0.2534101000, 2.3602930000, 2.3717310000, 2.3908290000, 2.4631790000, 2.6231610000", \
                           "0.1826750000, 2.4992840000, 2.5495830000, 2.5896870000, 2.6296790000, 2.7076650000, 2.8648090000", \
                           "2.9272970000, 2.9924990000, 3.0765610000, 3.1658850000, 3.2603080000, 3.3731760000, 3.5365590000", \
                           "3.7781350000, 3.8666790000, 3.9917460000, 4.1442810000, 4.3211500000, 4.5108310000, 4.7147380000", \
                           "5.3619750000, 5.4655650000, 5.6279020000, 5.8544850000, 6.1368440000, 6.4388210000, 6.7346640000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("2.3200450000, 2.3402140000, 2.3408690000, 2.2680290000, 0.3530207000, 0.4080154000, 0.5597375000", \
                           "2.3157270000, 2.3360550000, 2.3372910000, 2.2658590000, 0.3535577000, 0.4081400000, 0.5597673000", \
                           "2.3151120000, 2.3370540000, 2.3419090000, 2.2754970000, 0.3521663000, 0.4075649000, 0.5595481000", \
                           "2.4673710000, 2.4988040000, 2.5202730000, 2.4656730000, 0.3290158000, 0.3990057000, 0.5566231000", \
                           "2.9251860000, 2.9725300000, 3.0144920000, 2.9130140000, 0.3096373000, 0.3866221000, 0.5508527000", \
                           "3.7539930000, 3.8117630000, 3.8419780000, 0.2807494000, 0.3049559000, 0.3804087000, 0.5456796000", \
                           "0.2710196000, 0.2727870000, 0.2747136000, 0.2795289000, 0.3040016000, 0.3788488000, 0.5429451000");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("1.1863310000, 1.2332260000, 1.3188560000, 1.4594580000, 1.6606500000, 1.9028740000, 2.2204970000", \
                           "1.1799940000, 1.2268230000, 1.3123270000, 1.4527120000, 1.6535960000, 1.8954860000, 2.2130170000", \
                           "1.1766810000, 1.2234740000, 1.3089050000, 1.4491740000, 1.6499460000, 1.8917800000, 2.2093300000", \
                           "1.2706360000, 1.3192440000, 1.4080990000, 1.5543290000, 1.7646990000, 2.0178840000, 2.3390110000", \
                           "1.5390920000, 1.5935210000, 1.6941010000, 1.8623440000, 2.1071340000, 2.3975600000, 2.7309930000", \
                           "2.0365060000, 2.1035390000, 2.2283420000, 2.4386300000, 2.7442260000, 3.0977170000, 3.4556230000", \
                           "3.1696010000, 3.2517700000, 3.4056890000, 3.6662190000, 4.0447210000, 4.4761250000, 4.8714020000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.3016168000, 0.3293220000, 0.3758322000, 0.4397889000, 0.5027923000, 0.5683466000, 0.8441971000", \
                           "0.3010964000, 0.3287683000, 0.3752185000, 0.4390847000, 0.5020240000, 0.5677494000, 0.8439877000", \
                           "0.3009297000, 0.3285866000, 0.3750090000, 0.4388264000, 0.5017345000, 0.5675335000, 0.8439092000", \
                           "0.3168242000, 0.3454611000, 0.3937059000, 0.4604631000, 0.5261408000, 0.5870135000, 0.8507723000", \
                           "0.3664180000, 0.3996468000, 0.4568739000, 0.5373950000, 0.6127433000, 0.6539488000, 0.8746913000", \
                           "0.4920962000, 0.5314593000, 0.5998014000, 0.6949140000, 0.7740292000, 0.7751346000, 0.9203992000", \
                           "0.7068764000, 0.7485927000, 0.8218565000, 0.9232078000, 0.9960604000, 0.9440622000, 0.9898765000");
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
        area : 3.7536000000;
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
