/* yokecells__tt_025C_1v80: written by yokechar (char/) from the cells' charjobs (celldef.py charjob: cell.yaml
   and spec/yokecells.yaml). Model section tt, 25 C, 1.8 V. Units: ns, pF, V, mA,
   leakage nW, internal energy pJ (= V * mA * ns). Do not edit: run `make char lib-update`. */
library ("yokecells__tt_025C_1v80") {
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
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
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
        cell_leakage_power : 0.0038643402;
        leakage_power () {
            value : 0.0027554257;
            when : "!A&!B&!Q";
        }
        leakage_power () {
            value : 0.0031153518;
            when : "A&!B&!Q";
        }
        leakage_power () {
            value : 0.0030730529;
            when : "!A&B&!Q";
        }
        leakage_power () {
            value : 0.0055940744;
            when : "A&B&Q";
        }
        leakage_power () {
            value : 0.0056070889;
            when : "!A&B&Q";
        }
        leakage_power () {
            value : 0.0030410474;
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
            capacitance : 0.0048255389;
            rise_capacitance : 0.0048330222;
            fall_capacitance : 0.0048180556;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0048039472;
            rise_capacitance : 0.0047886778;
            fall_capacitance : 0.0048192167;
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
                    values("0.0132341400, 0.0133566156, 0.0135884052, 0.0139627332, 0.0144124920, 0.0147783240, 0.0150084000", \
                           "0.0129903120, 0.0131114376, 0.0133414452, 0.0137170332, 0.0141779520, 0.0145589040, 0.0147924000", \
                           "0.0127441080, 0.0128575296, 0.0130716252, 0.0134248932, 0.0138843720, 0.0143025840, 0.0145710000", \
                           "0.0122810220, 0.0123772176, 0.0125615052, 0.0128789532, 0.0133377120, 0.0138396240, 0.0142254000", \
                           "0.0117004680, 0.0117785916, 0.0119309652, 0.0122030532, 0.0126304920, 0.0131802840, 0.0137106000", \
                           "0.0113304240, 0.0113903496, 0.0115088652, 0.0117273132, 0.0120892320, 0.0126086040, 0.0132102000", \
                           "0.0116042220, 0.0116455536, 0.0117297252, 0.0118920132, 0.0121767120, 0.0126183240, 0.0132030000");
                }
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0302965200, 0.0304079400, 0.0306190800, 0.0309544200, 0.0313453800, 0.0316522800, 0.0318432600", \
                           "0.0300888000, 0.0302007600, 0.0304122600, 0.0307517400, 0.0311482800, 0.0314614800, 0.0316540800", \
                           "0.0298643400, 0.0299723400, 0.0301858200, 0.0305217000, 0.0309211200, 0.0312413400, 0.0314370000", \
                           "0.0296519400, 0.0297540000, 0.0299556000, 0.0302751000, 0.0306725400, 0.0310096800, 0.0312208200", \
                           "0.0293751000, 0.0294661800, 0.0296389800, 0.0299368800, 0.0303417000, 0.0307364400, 0.0310163400", \
                           "0.0289994400, 0.0290741400, 0.0292194000, 0.0294823800, 0.0298809000, 0.0303458400, 0.0307477800", \
                           "0.0292159800, 0.0292660200, 0.0293715000, 0.0295743600, 0.0299160000, 0.0303834600, 0.0308750400");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0146022300, 0.0147266496, 0.0149636052, 0.0153501732, 0.0158136120, 0.0161720640, 0.0163728000", \
                           "0.0144700200, 0.0145934496, 0.0148293252, 0.0152200332, 0.0157048920, 0.0160901640, 0.0162936000", \
                           "0.0141816420, 0.0142964136, 0.0145136052, 0.0148767732, 0.0153583920, 0.0157958640, 0.0160470000", \
                           "0.0135124020, 0.0136027836, 0.0137768652, 0.0140820732, 0.0145417320, 0.0150747840, 0.0154944000", \
                           "0.0126579600, 0.0127298736, 0.0128711052, 0.0131269932, 0.0135421920, 0.0141053040, 0.0146844000", \
                           "0.0121944240, 0.0122479236, 0.0123545052, 0.0125545932, 0.0128950920, 0.0134016840, 0.0140184000", \
                           "0.0126713520, 0.0127066176, 0.0127796652, 0.0129237732, 0.0131841720, 0.0136022040, 0.0141804000");
                }
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0300574800, 0.0301728600, 0.0303876000, 0.0307314000, 0.0311194800, 0.0314125200, 0.0315793800", \
                           "0.0296791200, 0.0297954000, 0.0300128400, 0.0303604200, 0.0307598400, 0.0310588200, 0.0312287400", \
                           "0.0291958200, 0.0293058000, 0.0295182000, 0.0298593000, 0.0302625000, 0.0305686800, 0.0307432800", \
                           "0.0287357400, 0.0288369000, 0.0290341800, 0.0293490000, 0.0297412200, 0.0300681000, 0.0302637600", \
                           "0.0283527000, 0.0284353200, 0.0285987600, 0.0288766800, 0.0292631400, 0.0296595000, 0.0299453400", \
                           "0.0281682000, 0.0282324600, 0.0283635000, 0.0286032600, 0.0289807200, 0.0294449400, 0.0298659600", \
                           "0.0289387800, 0.0289787400, 0.0290655000, 0.0292426200, 0.0295583400, 0.0300114000, 0.0305055000");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1173448000, 0.1226022000, 0.1336479000, 0.1566001000, 0.2042022000, 0.3042943000, 0.5186309000", \
                           "0.1215583000, 0.1268082000, 0.1378497000, 0.1608049000, 0.2084482000, 0.3085928000, 0.5229205000", \
                           "0.1303886000, 0.1356077000, 0.1465890000, 0.1694578000, 0.2170935000, 0.3173899000, 0.5318626000", \
                           "0.1494387000, 0.1545930000, 0.1654527000, 0.1881690000, 0.2357836000, 0.3364087000, 0.5513716000", \
                           "0.1842143000, 0.1893887000, 0.2002498000, 0.2228968000, 0.2705116000, 0.3712810000, 0.5868149000", \
                           "0.2311668000, 0.2365021000, 0.2475807000, 0.2703734000, 0.3177787000, 0.4184460000, 0.6342986000", \
                           "0.2735512000, 0.2794552000, 0.2913798000, 0.3150306000, 0.3626931000, 0.4629516000, 0.6785091000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0512526700, 0.0572806800, 0.0704992300, 0.0995859500, 0.1635522000, 0.3033277000, 0.6071644000", \
                           "0.0512400900, 0.0572834500, 0.0705004300, 0.0995837600, 0.1635411000, 0.3033042000, 0.6071244000", \
                           "0.0512485100, 0.0572992200, 0.0705149700, 0.0995986900, 0.1635452000, 0.3033019000, 0.6071191000", \
                           "0.0514219000, 0.0574360800, 0.0706304400, 0.0996675900, 0.1635654000, 0.3032986000, 0.6071144000", \
                           "0.0529023000, 0.0587774600, 0.0717704700, 0.1005104000, 0.1640010000, 0.3034416000, 0.6071259000", \
                           "0.0569516300, 0.0625493100, 0.0749281200, 0.1026607000, 0.1650627000, 0.3038809000, 0.6074345000", \
                           "0.0675832000, 0.0725330000, 0.0836028800, 0.1090642000, 0.1686419000, 0.3052361000, 0.6078899000");
                }
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1952666000, 0.1991495000, 0.2068646000, 0.2214175000, 0.2477995000, 0.2961362000, 0.3905482000", \
                           "0.1998602000, 0.2037487000, 0.2114755000, 0.2260529000, 0.2524696000, 0.3008349000, 0.3952608000", \
                           "0.2112556000, 0.2151272000, 0.2228308000, 0.2373895000, 0.2638116000, 0.3121965000, 0.4066347000", \
                           "0.2374534000, 0.2413009000, 0.2489604000, 0.2634591000, 0.2898491000, 0.3382501000, 0.4327112000", \
                           "0.2975370000, 0.3013596000, 0.3089807000, 0.3234537000, 0.3498971000, 0.3984427000, 0.4930407000", \
                           "0.4178840000, 0.4220345000, 0.4302662000, 0.4457642000, 0.4736870000, 0.5238981000, 0.6196713000", \
                           "0.6298941000, 0.6348032000, 0.6444746000, 0.6624299000, 0.6939434000, 0.7483487000, 0.8474554000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0422889500, 0.0448618600, 0.0503356500, 0.0618631800, 0.0859579300, 0.1373390000, 0.2509812000", \
                           "0.0422805600, 0.0448536000, 0.0503270300, 0.0618574600, 0.0859586300, 0.1373338000, 0.2509756000", \
                           "0.0422914500, 0.0448595900, 0.0503392100, 0.0618627000, 0.0859501200, 0.1373273000, 0.2509720000", \
                           "0.0423071500, 0.0448794200, 0.0503653200, 0.0618968600, 0.0859788900, 0.1373354000, 0.2509717000", \
                           "0.0425410900, 0.0451303000, 0.0506266200, 0.0621339900, 0.0861575900, 0.1374156000, 0.2509896000", \
                           "0.0485032300, 0.0510413200, 0.0564210500, 0.0676987000, 0.0911572600, 0.1412665000, 0.2529704000", \
                           "0.0625020100, 0.0650780300, 0.0705015900, 0.0816675900, 0.1045145000, 0.1526664000, 0.2607326000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1177730000, 0.1230375000, 0.1341144000, 0.1571236000, 0.2047971000, 0.3048818000, 0.5191242000", \
                           "0.1222500000, 0.1275133000, 0.1385770000, 0.1615985000, 0.2093464000, 0.3095230000, 0.5237484000", \
                           "0.1323943000, 0.1376186000, 0.1486125000, 0.1715175000, 0.2192421000, 0.3196203000, 0.5340270000", \
                           "0.1551876000, 0.1603201000, 0.1711349000, 0.1937998000, 0.2414112000, 0.3421661000, 0.5572668000", \
                           "0.1938656000, 0.1990066000, 0.2098189000, 0.2324618000, 0.2801321000, 0.3809248000, 0.5966358000", \
                           "0.2416271000, 0.2468322000, 0.2576924000, 0.2801992000, 0.3274056000, 0.4281422000, 0.6443491000", \
                           "0.2818065000, 0.2875421000, 0.2990860000, 0.3220522000, 0.3689470000, 0.4688000000, 0.6843523000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0512575400, 0.0572876200, 0.0705132600, 0.0996022400, 0.1635732000, 0.3033608000, 0.6072125000", \
                           "0.0512525400, 0.0572814500, 0.0704926200, 0.0995772400, 0.1635437000, 0.3033207000, 0.6071553000", \
                           "0.0512478000, 0.0572960300, 0.0705113400, 0.0995951200, 0.1635431000, 0.3033027000, 0.6071250000", \
                           "0.0514143600, 0.0574337100, 0.0706278600, 0.0996704500, 0.1635637000, 0.3032949000, 0.6071123000", \
                           "0.0529504700, 0.0588503900, 0.0720212000, 0.1007691000, 0.1642384000, 0.3034405000, 0.6071244000", \
                           "0.0569941200, 0.0625098500, 0.0748007900, 0.1025372000, 0.1651380000, 0.3043378000, 0.6079062000", \
                           "0.0687663700, 0.0734311800, 0.0839904000, 0.1088834000, 0.1682816000, 0.3052446000, 0.6082918000");
                }
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1929462000, 0.1968741000, 0.2046636000, 0.2193146000, 0.2457832000, 0.2941653000, 0.3886025000", \
                           "0.1955912000, 0.1995080000, 0.2072872000, 0.2219423000, 0.2484347000, 0.2968397000, 0.3912780000", \
                           "0.2043123000, 0.2081919000, 0.2159123000, 0.2305024000, 0.2569609000, 0.3053641000, 0.3998022000", \
                           "0.2299527000, 0.2337949000, 0.2414435000, 0.2559288000, 0.2823122000, 0.3307112000, 0.4251640000", \
                           "0.2961549000, 0.2999588000, 0.3075447000, 0.3219673000, 0.3483706000, 0.3969147000, 0.4915258000", \
                           "0.4330085000, 0.4371762000, 0.4453612000, 0.4606470000, 0.4882726000, 0.5384292000, 0.6342673000", \
                           "0.6559769000, 0.6612452000, 0.6715017000, 0.6900886000, 0.7215065000, 0.7746160000, 0.8724794000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0423054700, 0.0448736500, 0.0503542600, 0.0618811500, 0.0859863000, 0.1373851000, 0.2510453000", \
                           "0.0422851000, 0.0448572800, 0.0503289100, 0.0618558800, 0.0859654300, 0.1373520000, 0.2509985000", \
                           "0.0422759700, 0.0448622900, 0.0503356200, 0.0618459300, 0.0859602900, 0.1373406000, 0.2509830000", \
                           "0.0423053100, 0.0448876100, 0.0503820100, 0.0619102700, 0.0859883200, 0.1373506000, 0.2509799000", \
                           "0.0425579400, 0.0451502600, 0.0506512500, 0.0621778600, 0.0862158900, 0.1374515000, 0.2510032000", \
                           "0.0510924000, 0.0533478800, 0.0582007100, 0.0687237600, 0.0916744300, 0.1417392000, 0.2533229000", \
                           "0.0710009100, 0.0733669100, 0.0781887300, 0.0877734900, 0.1076186000, 0.1528296000, 0.2603512000");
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
        cell_leakage_power : 0.0063519939;
        leakage_power () {
            value : 0.0061663202;
            when : "!S&R&!Q";
        }
        leakage_power () {
            value : 0.0065372836;
            when : "!S&!R&!Q";
        }
        leakage_power () {
            value : 0.0061668791;
            when : "S&!R&Q";
        }
        leakage_power () {
            value : 0.0065374927;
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
            capacitance : 0.0040192917;
            rise_capacitance : 0.0070126667;
            fall_capacitance : 0.0010259167;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("input_energy_template_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0002339622, 0.0002338200, 0.0002341044, 0.0002340828, 0.0002340882, 0.0002340972, 0.0002341170");
                }
            }
        }
        pin ("R") {
            direction : "input";
            capacitance : 0.0039317167;
            rise_capacitance : 0.0070128333;
            fall_capacitance : 0.0008506000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("input_energy_template_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0002627388, 0.0002626848, 0.0002628774, 0.0002628198, 0.0002628270, 0.0002628378, 0.0002628558");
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
                    values("0.0196129800, 0.0195214248, 0.0193875426, 0.0192249666, 0.0190721160, 0.0189826020, 0.0189954000", \
                           "0.0195277500, 0.0194369148, 0.0193038426, 0.0191424366, 0.0189911160, 0.0189034920, 0.0189180000", \
                           "0.0197064900, 0.0196105248, 0.0194699826, 0.0192990366, 0.0191370960, 0.0190367820, 0.0190386000", \
                           "0.0209631600, 0.0208418148, 0.0206622126, 0.0204423066, 0.0202240260, 0.0200614320, 0.0199953000", \
                           "0.0227205000, 0.0225499248, 0.0222882426, 0.0219646566, 0.0216367560, 0.0213641820, 0.0211806000", \
                           "0.0262078200, 0.0259424748, 0.0255079926, 0.0249378966, 0.0243406260, 0.0237974220, 0.0233334000", \
                           "0.0346660200, 0.0343450548, 0.0337934826, 0.0330159366, 0.0321162660, 0.0311409720, 0.0300393000");
                }
            }
            internal_power () {
                related_pin : "R";
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0173930400, 0.0173811600, 0.0170645400, 0.0163125900, 0.0154553400, 0.0148194900, 0.0142929900", \
                           "0.0173137500, 0.0173011500, 0.0169923600, 0.0162527400, 0.0154086300, 0.0147827700, 0.0142632900", \
                           "0.0174695400, 0.0174952800, 0.0172473300, 0.0165707100, 0.0157386600, 0.0150873300, 0.0144957600", \
                           "0.0186746400, 0.0188252100, 0.0188094600, 0.0183609900, 0.0175711500, 0.0167517900, 0.0157610700", \
                           "0.0204686100, 0.0207320400, 0.0210340800, 0.0211521600, 0.0207760500, 0.0197755200, 0.0182689200", \
                           "0.0232893900, 0.0235391400, 0.0238603500, 0.0241695000, 0.0243507600, 0.0241294500, 0.0230243400", \
                           "0.0307734300, 0.0310031100, 0.0313553700, 0.0318387600, 0.0324100800, 0.0328492800, 0.0327471300");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.5805155000, 0.6051296000, 0.6505197000, 0.7259713000, 0.8344711000, 0.9676761000, 1.1814530000", \
                           "0.5750299000, 0.5995834000, 0.6448585000, 0.7201072000, 0.8283207000, 0.9612740000, 1.1750600000", \
                           "0.5976446000, 0.6226122000, 0.6686938000, 0.7454077000, 0.8558457000, 0.9908222000, 1.2045600000", \
                           "0.7170416000, 0.7439486000, 0.7938260000, 0.8775154000, 0.9989439000, 1.1445180000, 1.3583420000", \
                           "0.9294277000, 0.9599902000, 1.0174050000, 1.1156830000, 1.2607350000, 1.4294960000, 1.6447710000", \
                           "1.3733230000, 1.4093150000, 1.4778940000, 1.5965370000, 1.7731490000, 1.9748730000, 2.1936450000", \
                           "2.7346050000, 2.7711200000, 2.8417850000, 2.9658990000, 3.1535320000, 3.3707600000, 3.5893790000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1625047000, 0.1788961000, 0.2072247000, 0.2467456000, 0.2864586000, 0.3510834000, 0.5940465000", \
                           "0.1618778000, 0.1782448000, 0.2065157000, 0.2459450000, 0.2856398000, 0.3505660000, 0.5939307000", \
                           "0.1665673000, 0.1831071000, 0.2117729000, 0.2518395000, 0.2917306000, 0.3544521000, 0.5948067000", \
                           "0.1904914000, 0.2077494000, 0.2382509000, 0.2816992000, 0.3231931000, 0.3753218000, 0.5999688000", \
                           "0.2400424000, 0.2592776000, 0.2944892000, 0.3464632000, 0.3925185000, 0.4230600000, 0.6132452000", \
                           "0.3791332000, 0.3953934000, 0.4270092000, 0.4761049000, 0.5146494000, 0.5073108000, 0.6403736000", \
                           "0.5046048000, 0.5159161000, 0.5392604000, 0.5778822000, 0.6061403000, 0.5775067000, 0.6704542000");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0632594700, 0.0777683100, 0.1311493000, 0.7551119000, 0.8110961000, 0.8940463000, 1.0284330000", \
                           "0.0599538800, 0.0742573700, 0.1266238000, 0.7491588000, 0.8063284000, 0.8896294000, 1.0241370000", \
                           "0.0605425100, 0.0755486800, 0.1339603000, 0.8040996000, 0.8560291000, 0.9370380000, 1.0694340000", \
                           "0.0709298200, 0.0924394800, 1.0006840000, 1.0369350000, 1.0800380000, 1.1534310000, 1.2765770000", \
                           "0.0985426900, 1.2732620000, 1.3426640000, 1.4142450000, 1.4832280000, 1.5642270000, 1.6808100000", \
                           "1.7328080000, 1.8012810000, 1.8997570000, 2.0199820000, 2.1575320000, 2.3055330000, 2.4550810000", \
                           "3.0080320000, 3.0917800000, 3.2266060000, 3.4220730000, 3.6815220000, 3.9795750000, 4.2691630000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0784998700, 0.7892033000, 0.7959108000, 0.7894946000, 0.7373295000, 0.3201634000, 0.3741266000", \
                           "0.0767436300, 0.7856389000, 0.7929700000, 0.7874617000, 0.7363310000, 0.3203304000, 0.3741165000", \
                           "0.0874820100, 0.8229633000, 0.8353944000, 0.8327924000, 0.7677279000, 0.3120736000, 0.3728539000", \
                           "0.9685133000, 0.9976788000, 1.0254130000, 1.0307000000, 0.3216594000, 0.2854930000, 0.3681460000", \
                           "1.2523720000, 1.2947600000, 1.3445660000, 1.3628930000, 0.2178461000, 0.2607042000, 0.3615113000", \
                           "1.7745650000, 1.8270320000, 1.8856900000, 0.1883539000, 0.2026869000, 0.2497613000, 0.3555380000", \
                           "0.1791661000, 0.1802945000, 0.1819849000, 0.1862072000, 0.2012971000, 0.2479132000, 0.3528020000");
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
                    values("0.0196129800, 0.0196480800, 0.0193837500, 0.0185544000, 0.0174407400, 0.0165208500, 0.0157039200", \
                           "0.0195277500, 0.0195624900, 0.0193050900, 0.0184877100, 0.0173874600, 0.0164792700, 0.0156705300", \
                           "0.0197064900, 0.0197868600, 0.0196160400, 0.0189054000, 0.0178450200, 0.0169067700, 0.0159943500", \
                           "0.0209631600, 0.0211937400, 0.0213443100, 0.0210500100, 0.0201938400, 0.0190813500, 0.0176754600", \
                           "0.0227206800, 0.0230102100, 0.0233840700, 0.0236724300, 0.0235393200, 0.0226423800, 0.0209525400", \
                           "0.0262073700, 0.0265068900, 0.0269061300, 0.0273174300, 0.0276291900, 0.0276117300, 0.0266976000", \
                           "0.0346658400, 0.0349360200, 0.0353538000, 0.0359327700, 0.0366342300, 0.0372138300, 0.0372277800");
                }
            }
            internal_power () {
                related_pin : "R";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0173930400, 0.0173804148, 0.0173692026, 0.0173711466, 0.0174074760, 0.0174921120, 0.0176220000", \
                           "0.0173137500, 0.0173015748, 0.0172907226, 0.0172932066, 0.0173306160, 0.0174168720, 0.0175482000", \
                           "0.0174695400, 0.0174539448, 0.0174377826, 0.0174328866, 0.0174613860, 0.0175377420, 0.0176625000", \
                           "0.0186746400, 0.0186411348, 0.0185961726, 0.0185506866, 0.0185290560, 0.0185498820, 0.0186228000", \
                           "0.0204687000, 0.0203878548, 0.0202652226, 0.0201159666, 0.0199799460, 0.0198893520, 0.0198513000", \
                           "0.0232891200, 0.0231592248, 0.0229442526, 0.0226555866, 0.0223486560, 0.0220678020, 0.0218124000", \
                           "0.0307729800, 0.0306124848, 0.0303279426, 0.0299019366, 0.0293651460, 0.0287170020, 0.0278955000");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0649428500, 0.0798839300, 0.1358020000, 0.9596556000, 0.9809045000, 1.0446540000, 1.1663750000", \
                           "0.0616684200, 0.0763723500, 0.1310625000, 0.9536233000, 0.9758131000, 1.0399580000, 1.1618290000", \
                           "0.0623280400, 0.0777061700, 0.1385558000, 1.0136170000, 1.0356180000, 1.0976950000, 1.2168000000", \
                           "0.0729880700, 0.0949611700, 1.2417650000, 1.2732930000, 1.3024320000, 1.3596840000, 1.4682570000", \
                           "0.1018970000, 1.5518530000, 1.6232100000, 1.6984080000, 1.7707370000, 1.8509540000, 1.9599340000", \
                           "2.1063640000, 2.1786410000, 2.2836220000, 2.4124900000, 2.5604860000, 2.7220170000, 2.8799910000", \
                           "3.5424280000, 3.6328740000, 3.7797030000, 3.9947680000, 4.2847160000, 4.6215470000, 4.9452440000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1029818000, 0.9899452000, 0.9921950000, 0.9727518000, 0.9046580000, 0.3062380000, 0.3691828000", \
                           "0.0975567800, 0.9859093000, 0.9888252000, 0.9703513000, 0.9033393000, 0.3064632000, 0.3691893000", \
                           "1.0098380000, 1.0272230000, 1.0369410000, 1.0242640000, 0.9469556000, 0.2977700000, 0.3676997000", \
                           "1.1927530000, 1.2228490000, 1.2529190000, 1.2581870000, 0.2522752000, 0.2716603000, 0.3623185000", \
                           "1.5255610000, 1.5699100000, 1.6233500000, 1.6496370000, 0.2048798000, 0.2518115000, 0.3555087000", \
                           "2.1475130000, 2.2049850000, 2.2740210000, 0.1844486000, 0.1994450000, 0.2452756000, 0.3504024000", \
                           "0.1736930000, 0.1756398000, 0.1785669000, 0.1839927000, 0.1990582000, 0.2445105000, 0.3486102000");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.5032236000, 0.5251613000, 0.5657048000, 0.6334750000, 0.7328274000, 0.8616384000, 1.0792310000", \
                           "0.4980883000, 0.5199618000, 0.5603820000, 0.6279346000, 0.7269943000, 0.8555694000, 1.0731510000", \
                           "0.5174038000, 0.5397155000, 0.5809788000, 0.6500211000, 0.7513041000, 0.8819019000, 1.0997580000", \
                           "0.6216734000, 0.6460980000, 0.6914612000, 0.7678255000, 0.8800727000, 1.0210840000, 1.2404050000", \
                           "0.8110797000, 0.8391293000, 0.8917676000, 0.9818955000, 1.1161360000, 1.2795610000, 1.5030600000", \
                           "1.1872430000, 1.2221570000, 1.2882220000, 1.4022820000, 1.5729240000, 1.7745440000, 2.0082030000", \
                           "2.3763750000, 2.4158450000, 2.4908300000, 2.6205560000, 2.8155460000, 3.0466170000, 3.2920240000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1362183000, 0.1509201000, 0.1762171000, 0.2125953000, 0.2548880000, 0.3351935000, 0.5912828000", \
                           "0.1357068000, 0.1503720000, 0.1756018000, 0.2118920000, 0.2541661000, 0.3347396000, 0.5911855000", \
                           "0.1396671000, 0.1545876000, 0.1802895000, 0.2172192000, 0.2596403000, 0.3382263000, 0.5919327000", \
                           "0.1597430000, 0.1758444000, 0.2038643000, 0.2441548000, 0.2878033000, 0.3567762000, 0.5963565000", \
                           "0.1980425000, 0.2162922000, 0.2489486000, 0.2969714000, 0.3452676000, 0.3970755000, 0.6076506000", \
                           "0.2939419000, 0.3137472000, 0.3499178000, 0.4037541000, 0.4519845000, 0.4727441000, 0.6324053000", \
                           "0.4057888000, 0.4238994000, 0.4573025000, 0.5076893000, 0.5502970000, 0.5485906000, 0.6643256000");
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
        cell_leakage_power : -0.0000000226;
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
