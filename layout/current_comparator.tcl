# current_comparator layout, written by arrhythmic_sizer
if {[file tail [pwd]] ne "magic"} {
    puts stderr "run this script from build/magic"
    exit 1
}
set root [file normalize ../..]
drc off
load current_comparator
box values 0 0 0 0

box values 11.430um 6.170um 11.430um 6.170um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 3.85
dict set params l 3.85
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 clp_0 {*}$params
box values 21.460um 5.760um 21.460um 5.760um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mdbp {*}$params
box values 24.290um 5.760um 24.290um 5.760um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mebp {*}$params
box values 29.640um 5.760um 29.640um 5.760um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mdap {*}$params
box values 31.320um 5.760um 31.320um 5.760um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 meap {*}$params
box values 35.980um 5.760um 35.980um 5.760um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mean {*}$params
select cell mean
sideways
select clear
box values 37.660um 5.760um 37.660um 5.760um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mdan {*}$params
select cell mdan
sideways
select clear
box values 42.650um 5.760um 42.650um 5.760um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mebn {*}$params
select cell mebn
sideways
select clear
box values 44.690um 5.760um 44.690um 5.760um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mdbn {*}$params
select cell mdbn
sideways
select clear
box values 51.240um 6.170um 51.240um 6.170um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 3.85
dict set params l 3.85
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cln_0 {*}$params
select cell cln_0
sideways
select clear
box values 12.220um 16.150um 12.220um 16.150um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 1
dict set params nf 6
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mspp {*}$params
box values 21.210um 16.150um 21.210um 16.150um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mwpp {*}$params
box values 26.560um 16.150um 26.560um 16.150um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mwnp {*}$params
box values 28.240um 16.150um 28.240um 16.150um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 1
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 msnp {*}$params
box values 35.980um 16.150um 35.980um 16.150um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 1
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 msnn {*}$params
select cell msnn
sideways
select clear
box values 40.740um 16.150um 40.740um 16.150um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mwnn {*}$params
select cell mwnn
sideways
select clear
box values 45.730um 16.150um 45.730um 16.150um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mwpn {*}$params
select cell mwpn
sideways
select clear
box values 47.770um 16.150um 47.770um 16.150um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 1
dict set params nf 6
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mspn {*}$params
select cell mspn
sideways
select clear
box values 17.740um 28.070um 17.740um 28.070um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mfpp {*}$params
box values 20.570um 28.070um 20.570um 28.070um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mlap {*}$params
box values 22.610um 28.070um 22.610um 28.070um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mlbp {*}$params
box values 27.960um 28.070um 27.960um 28.070um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mfnp {*}$params
box values 29.640um 28.070um 29.640um 28.070um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mlcp {*}$params
box values 31.320um 28.070um 31.320um 28.070um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mldp {*}$params
box values 35.980um 28.070um 35.980um 28.070um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mldn {*}$params
select cell mldn
sideways
select clear
box values 37.660um 28.070um 37.660um 28.070um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mlcn {*}$params
select cell mlcn
sideways
select clear
box values 39.340um 28.070um 39.340um 28.070um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mfnn {*}$params
select cell mfnn
sideways
select clear
box values 44.330um 28.070um 44.330um 28.070um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mlbn {*}$params
select cell mlbn
sideways
select clear
box values 46.370um 28.070um 46.370um 28.070um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mlan {*}$params
select cell mlan
sideways
select clear
box values 48.410um 28.070um 48.410um 28.070um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mfpn {*}$params
select cell mfpn
sideways
select clear
box values 24.290um 38.660um 24.290um 38.660um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.42
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mtnp {*}$params
box values 29.450um 38.660um 29.450um 38.660um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 inputs_dummy0 {*}$params
box values 31.130um 38.660um 31.130um 38.660um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 miap_0 {*}$params
box values 32.810um 38.660um 32.810um 38.660um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mian_0 {*}$params
box values 34.490um 38.660um 34.490um 38.660um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mian_1 {*}$params
select cell mian_1
sideways
select clear
box values 36.170um 38.660um 36.170um 38.660um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 miap_1 {*}$params
select cell miap_1
sideways
select clear
box values 37.850um 38.660um 37.850um 38.660um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 inputs_dummy1 {*}$params
select cell inputs_dummy1
sideways
select clear
box values 42.510um 38.660um 42.510um 38.660um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.42
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mtnn {*}$params
select cell mtnn
sideways
select clear
box values 22.190um 46.100um 22.190um 46.100um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 0.42
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mtpp {*}$params
box values 28.370um 46.100um 28.370um 46.100um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 inverters_dummy0 {*}$params
box values 30.410um 46.100um 30.410um 46.100um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mibp_0 {*}$params
box values 32.450um 46.100um 32.450um 46.100um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mibn_0 {*}$params
box values 34.490um 46.100um 34.490um 46.100um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mibn_1 {*}$params
select cell mibn_1
sideways
select clear
box values 36.530um 46.100um 36.530um 46.100um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mibp_1 {*}$params
select cell mibp_1
sideways
select clear
box values 38.570um 46.100um 38.570um 46.100um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 inverters_dummy1 {*}$params
select cell inverters_dummy1
sideways
select clear
box values 44.250um 46.100um 44.250um 46.100um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 0.42
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mtpn {*}$params
select cell mtpn
sideways
select clear
box values 9.110um 56.330um 9.110um 56.330um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mot_0 {*}$params
box values 14.290um 56.330um 14.290um 56.330um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mbn {*}$params
box values 19.450um 56.330um 19.450um 56.330um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy0 {*}$params
box values 24.630um 56.330um 24.630um 56.330um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mbi_0 {*}$params
box values 29.810um 56.330um 29.810um 56.330um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 3.75
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mhp_0 {*}$params
box values 34.990um 56.330um 34.990um 56.330um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 3.75
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mhn_0 {*}$params
select cell mhn_0
sideways
select clear
box values 40.170um 56.330um 40.170um 56.330um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mbc_0 {*}$params
select cell mbc_0
sideways
select clear
box values 45.350um 56.330um 45.350um 56.330um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy1 {*}$params
select cell mirror_dummy1
sideways
select clear
box values 53.510um 56.330um 53.510um 56.330um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 moa {*}$params
box values 56.690um 56.330um 56.690um 56.330um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mob {*}$params
box values 21.330um 69.520um 21.330um 69.520um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mbp {*}$params
box values 23.870um 69.520um 23.870um 69.520um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mbq {*}$params
box values 26.410um 69.520um 26.410um 69.520um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mua {*}$params
box values 28.950um 69.520um 28.950um 69.520um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mub {*}$params
box values 31.490um 69.520um 31.490um 69.520um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mfa {*}$params
box values 34.030um 69.520um 34.030um 69.520um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mfb {*}$params
box values 36.570um 69.520um 36.570um 69.520um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 moc {*}$params
box values 42.110um 69.520um 42.110um 69.520um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mod {*}$params
box values 3.610um 79.650um 3.610um 79.650um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mswp {*}$params
box values 9.290um 79.650um 9.290um 79.650um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 source_dummy0 {*}$params
box values 14.830um 79.650um 14.830um 79.650um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_0 {*}$params
box values 24.660um 79.650um 24.660um 79.650um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_0 {*}$params
box values 34.490um 79.650um 34.490um 79.650um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_1 {*}$params
box values 44.320um 79.650um 44.320um 79.650um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_1 {*}$params
box values 54.150um 79.650um 54.150um 79.650um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 source_dummy1 {*}$params
box values 9.290um 88.740um 9.290um 88.740um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 source_dummy2 {*}$params
box values 14.830um 88.740um 14.830um 88.740um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_2 {*}$params
box values 24.660um 88.740um 24.660um 88.740um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_2 {*}$params
box values 34.490um 88.740um 34.490um 88.740um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_3 {*}$params
box values 44.320um 88.740um 44.320um 88.740um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_3 {*}$params
box values 54.150um 88.740um 54.150um 88.740um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 source_dummy3 {*}$params
box values 63.330um 79.650um 63.330um 79.650um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mswn {*}$params
select cell mswn
sideways
select clear
box values 8.590um 101.710um 8.590um 101.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy0 {*}$params
box values 13.770um 101.710um 13.770um 101.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_0 {*}$params
box values 18.950um 101.710um 18.950um 101.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_0 {*}$params
box values 24.130um 101.710um 24.130um 101.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_0 {*}$params
box values 29.310um 101.710um 29.310um 101.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_1 {*}$params
box values 34.490um 101.710um 34.490um 101.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_2 {*}$params
box values 39.670um 101.710um 39.670um 101.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_1 {*}$params
box values 44.850um 101.710um 44.850um 101.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_1 {*}$params
box values 50.030um 101.710um 50.030um 101.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_3 {*}$params
box values 55.210um 101.710um 55.210um 101.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy1 {*}$params
box values 8.590um 112.400um 8.590um 112.400um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy2 {*}$params
box values 13.770um 112.400um 13.770um 112.400um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_4 {*}$params
box values 18.950um 112.400um 18.950um 112.400um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_2 {*}$params
box values 24.130um 112.400um 24.130um 112.400um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_2 {*}$params
box values 29.310um 112.400um 29.310um 112.400um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_5 {*}$params
box values 34.490um 112.400um 34.490um 112.400um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_6 {*}$params
box values 39.670um 112.400um 39.670um 112.400um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_3 {*}$params
box values 44.850um 112.400um 44.850um 112.400um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_3 {*}$params
box values 50.030um 112.400um 50.030um 112.400um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_7 {*}$params
box values 55.210um 112.400um 55.210um 112.400um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy3 {*}$params
box values 7.355um 123.290um 7.355um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 chains_dummy0 {*}$params
box values 9.365um 123.290um 9.365um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_0 {*}$params
box values 11.375um 123.290um 11.375um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_0 {*}$params
box values 13.385um 123.290um 13.385um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_0 {*}$params
box values 15.395um 123.290um 15.395um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_1 {*}$params
box values 17.405um 123.290um 17.405um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_1 {*}$params
box values 19.415um 123.290um 19.415um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_2 {*}$params
box values 21.425um 123.290um 21.425um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_2 {*}$params
box values 23.435um 123.290um 23.435um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_3 {*}$params
box values 25.445um 123.290um 25.445um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_3 {*}$params
box values 27.455um 123.290um 27.455um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_1 {*}$params
box values 29.465um 123.290um 29.465um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_4 {*}$params
box values 31.475um 123.290um 31.475um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_4 {*}$params
box values 33.485um 123.290um 33.485um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_2 {*}$params
box values 35.495um 123.290um 35.495um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_5 {*}$params
box values 37.505um 123.290um 37.505um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_5 {*}$params
box values 39.515um 123.290um 39.515um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_3 {*}$params
box values 41.525um 123.290um 41.525um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_6 {*}$params
box values 43.535um 123.290um 43.535um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_6 {*}$params
box values 45.545um 123.290um 45.545um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_7 {*}$params
box values 47.555um 123.290um 47.555um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_7 {*}$params
box values 49.565um 123.290um 49.565um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_8 {*}$params
box values 51.575um 123.290um 51.575um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_8 {*}$params
box values 53.585um 123.290um 53.585um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_4 {*}$params
box values 55.595um 123.290um 55.595um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_9 {*}$params
box values 57.605um 123.290um 57.605um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_9 {*}$params
box values 59.615um 123.290um 59.615um 123.290um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 chains_dummy1 {*}$params

box values 60.210um 78.530um 62.210um 85.580um
paint nwell
box values 6.170um 78.530um 8.170um 85.580um
paint nwell
box values 41.130um 44.980um 43.130um 48.450um
paint nwell
box values 25.250um 44.980um 27.250um 48.450um
paint nwell
box values 62.210um 78.530um 65.890um 85.580um
paint nwell
box values 8.170um 78.530um 60.210um 95.670um
paint nwell
box values 2.490um 78.530um 6.170um 85.580um
paint nwell
box values 20.210um 68.400um 48.170um 75.450um
paint nwell
box values 43.130um 44.980um 47.310um 48.450um
paint nwell
box values 27.250um 44.980um 41.130um 49.830um
paint nwell
box values 21.070um 44.980um 25.250um 48.450um
paint nwell
box values 43.210um 26.950um 51.760um 34.000um
paint nwell
box values 16.620um 26.950um 25.170um 34.000um
paint nwell
box values 44.610um 15.030um 57.280um 23.410um
paint nwell
box values 11.100um 15.030um 23.770um 23.410um
paint nwell
box values 41.530um 4.640um 48.040um 11.690um
paint nwell
box values 20.340um 4.640um 26.850um 11.690um
paint nwell
box values 20.670um 4.970um 26.520um 5.260um
paint mvnsd
box values 20.670um 11.070um 26.520um 11.360um
paint mvnsd
box values 20.670um 4.970um 20.960um 11.360um
paint mvnsd
box values 26.230um 4.970um 26.520um 11.360um
paint mvnsd
box values 20.730um 5.030um 26.460um 5.200um
paint li
box values 20.730um 11.130um 26.460um 11.300um
paint li
box values 20.730um 5.030um 20.900um 11.300um
paint li
box values 26.290um 5.030um 26.460um 11.300um
paint li
box values 20.670um 4.970um 20.960um 5.260um
paint li
box values 20.700um 4.970um 20.930um 5.260um
paint m1
box values 26.230um 4.970um 26.520um 5.260um
paint li
box values 26.260um 4.970um 26.490um 5.260um
paint m1
box values 28.850um 4.970um 33.190um 5.260um
paint mvpsd
box values 28.850um 10.830um 33.190um 11.120um
paint mvpsd
box values 28.850um 4.970um 29.140um 11.120um
paint mvpsd
box values 32.900um 4.970um 33.190um 11.120um
paint mvpsd
box values 28.910um 5.030um 33.130um 5.200um
paint li
box values 28.910um 10.890um 33.130um 11.060um
paint li
box values 28.910um 5.030um 29.080um 11.060um
paint li
box values 32.960um 5.030um 33.130um 11.060um
paint li
box values 28.850um 4.970um 29.140um 5.260um
paint li
box values 28.880um 4.970um 29.110um 5.260um
paint m1
box values 32.900um 4.970um 33.190um 5.260um
paint li
box values 32.930um 4.970um 33.160um 5.260um
paint m1
box values 35.190um 4.970um 39.530um 5.260um
paint mvpsd
box values 35.190um 10.830um 39.530um 11.120um
paint mvpsd
box values 35.190um 4.970um 35.480um 11.120um
paint mvpsd
box values 39.240um 4.970um 39.530um 11.120um
paint mvpsd
box values 35.250um 5.030um 39.470um 5.200um
paint li
box values 35.250um 10.890um 39.470um 11.060um
paint li
box values 35.250um 5.030um 35.420um 11.060um
paint li
box values 39.300um 5.030um 39.470um 11.060um
paint li
box values 35.190um 4.970um 35.480um 5.260um
paint li
box values 35.220um 4.970um 35.450um 5.260um
paint m1
box values 39.240um 4.970um 39.530um 5.260um
paint li
box values 39.270um 4.970um 39.500um 5.260um
paint m1
box values 41.860um 4.970um 47.710um 5.260um
paint mvnsd
box values 41.860um 11.070um 47.710um 11.360um
paint mvnsd
box values 41.860um 4.970um 42.150um 11.360um
paint mvnsd
box values 47.420um 4.970um 47.710um 11.360um
paint mvnsd
box values 41.920um 5.030um 47.650um 5.200um
paint li
box values 41.920um 11.130um 47.650um 11.300um
paint li
box values 41.920um 5.030um 42.090um 11.300um
paint li
box values 47.480um 5.030um 47.650um 11.300um
paint li
box values 41.860um 4.970um 42.150um 5.260um
paint li
box values 41.890um 4.970um 42.120um 5.260um
paint m1
box values 47.420um 4.970um 47.710um 5.260um
paint li
box values 47.450um 4.970um 47.680um 5.260um
paint m1
box values 11.430um 15.360um 23.440um 15.650um
paint mvnsd
box values 11.430um 22.790um 23.440um 23.080um
paint mvnsd
box values 11.430um 15.360um 11.720um 23.080um
paint mvnsd
box values 23.150um 15.360um 23.440um 23.080um
paint mvnsd
box values 11.490um 15.420um 23.380um 15.590um
paint li
box values 11.490um 22.850um 23.380um 23.020um
paint li
box values 11.490um 15.420um 11.660um 23.020um
paint li
box values 23.210um 15.420um 23.380um 23.020um
paint li
box values 11.430um 15.360um 11.720um 15.650um
paint li
box values 11.460um 15.360um 11.690um 15.650um
paint m1
box values 23.150um 15.360um 23.440um 15.650um
paint li
box values 23.180um 15.360um 23.410um 15.650um
paint m1
box values 25.770um 15.360um 33.190um 15.650um
paint mvpsd
box values 25.770um 22.550um 33.190um 22.840um
paint mvpsd
box values 25.770um 15.360um 26.060um 22.840um
paint mvpsd
box values 32.900um 15.360um 33.190um 22.840um
paint mvpsd
box values 25.830um 15.420um 33.130um 15.590um
paint li
box values 25.830um 22.610um 33.130um 22.780um
paint li
box values 25.830um 15.420um 26.000um 22.780um
paint li
box values 32.960um 15.420um 33.130um 22.780um
paint li
box values 25.770um 15.360um 26.060um 15.650um
paint li
box values 25.800um 15.360um 26.030um 15.650um
paint m1
box values 32.900um 15.360um 33.190um 15.650um
paint li
box values 32.930um 15.360um 33.160um 15.650um
paint m1
box values 35.190um 15.360um 42.610um 15.650um
paint mvpsd
box values 35.190um 22.550um 42.610um 22.840um
paint mvpsd
box values 35.190um 15.360um 35.480um 22.840um
paint mvpsd
box values 42.320um 15.360um 42.610um 22.840um
paint mvpsd
box values 35.250um 15.420um 42.550um 15.590um
paint li
box values 35.250um 22.610um 42.550um 22.780um
paint li
box values 35.250um 15.420um 35.420um 22.780um
paint li
box values 42.380um 15.420um 42.550um 22.780um
paint li
box values 35.190um 15.360um 35.480um 15.650um
paint li
box values 35.220um 15.360um 35.450um 15.650um
paint m1
box values 42.320um 15.360um 42.610um 15.650um
paint li
box values 42.350um 15.360um 42.580um 15.650um
paint m1
box values 44.940um 15.360um 56.950um 15.650um
paint mvnsd
box values 44.940um 22.790um 56.950um 23.080um
paint mvnsd
box values 44.940um 15.360um 45.230um 23.080um
paint mvnsd
box values 56.660um 15.360um 56.950um 23.080um
paint mvnsd
box values 45.000um 15.420um 56.890um 15.590um
paint li
box values 45.000um 22.850um 56.890um 23.020um
paint li
box values 45.000um 15.420um 45.170um 23.020um
paint li
box values 56.720um 15.420um 56.890um 23.020um
paint li
box values 44.940um 15.360um 45.230um 15.650um
paint li
box values 44.970um 15.360um 45.200um 15.650um
paint m1
box values 56.660um 15.360um 56.950um 15.650um
paint li
box values 56.690um 15.360um 56.920um 15.650um
paint m1
box values 16.950um 27.280um 24.840um 27.570um
paint mvnsd
box values 16.950um 33.380um 24.840um 33.670um
paint mvnsd
box values 16.950um 27.280um 17.240um 33.670um
paint mvnsd
box values 24.550um 27.280um 24.840um 33.670um
paint mvnsd
box values 17.010um 27.340um 24.780um 27.510um
paint li
box values 17.010um 33.440um 24.780um 33.610um
paint li
box values 17.010um 27.340um 17.180um 33.610um
paint li
box values 24.610um 27.340um 24.780um 33.610um
paint li
box values 16.950um 27.280um 17.240um 27.570um
paint li
box values 16.980um 27.280um 17.210um 27.570um
paint m1
box values 24.550um 27.280um 24.840um 27.570um
paint li
box values 24.580um 27.280um 24.810um 27.570um
paint m1
box values 27.170um 27.280um 33.190um 27.570um
paint mvpsd
box values 27.170um 33.140um 33.190um 33.430um
paint mvpsd
box values 27.170um 27.280um 27.460um 33.430um
paint mvpsd
box values 32.900um 27.280um 33.190um 33.430um
paint mvpsd
box values 27.230um 27.340um 33.130um 27.510um
paint li
box values 27.230um 33.200um 33.130um 33.370um
paint li
box values 27.230um 27.340um 27.400um 33.370um
paint li
box values 32.960um 27.340um 33.130um 33.370um
paint li
box values 27.170um 27.280um 27.460um 27.570um
paint li
box values 27.200um 27.280um 27.430um 27.570um
paint m1
box values 32.900um 27.280um 33.190um 27.570um
paint li
box values 32.930um 27.280um 33.160um 27.570um
paint m1
box values 35.190um 27.280um 41.210um 27.570um
paint mvpsd
box values 35.190um 33.140um 41.210um 33.430um
paint mvpsd
box values 35.190um 27.280um 35.480um 33.430um
paint mvpsd
box values 40.920um 27.280um 41.210um 33.430um
paint mvpsd
box values 35.250um 27.340um 41.150um 27.510um
paint li
box values 35.250um 33.200um 41.150um 33.370um
paint li
box values 35.250um 27.340um 35.420um 33.370um
paint li
box values 40.980um 27.340um 41.150um 33.370um
paint li
box values 35.190um 27.280um 35.480um 27.570um
paint li
box values 35.220um 27.280um 35.450um 27.570um
paint m1
box values 40.920um 27.280um 41.210um 27.570um
paint li
box values 40.950um 27.280um 41.180um 27.570um
paint m1
box values 43.540um 27.280um 51.430um 27.570um
paint mvnsd
box values 43.540um 33.380um 51.430um 33.670um
paint mvnsd
box values 43.540um 27.280um 43.830um 33.670um
paint mvnsd
box values 51.140um 27.280um 51.430um 33.670um
paint mvnsd
box values 43.600um 27.340um 51.370um 27.510um
paint li
box values 43.600um 33.440um 51.370um 33.610um
paint li
box values 43.600um 27.340um 43.770um 33.610um
paint li
box values 51.200um 27.340um 51.370um 33.610um
paint li
box values 43.540um 27.280um 43.830um 27.570um
paint li
box values 43.570um 27.280um 43.800um 27.570um
paint m1
box values 51.140um 27.280um 51.430um 27.570um
paint li
box values 51.170um 27.280um 51.400um 27.570um
paint m1
box values 23.500um 37.870um 26.660um 38.160um
paint mvpsd
box values 23.500um 40.150um 26.660um 40.440um
paint mvpsd
box values 23.500um 37.870um 23.790um 40.440um
paint mvpsd
box values 26.370um 37.870um 26.660um 40.440um
paint mvpsd
box values 23.560um 37.930um 26.600um 38.100um
paint li
box values 23.560um 40.210um 26.600um 40.380um
paint li
box values 23.560um 37.930um 23.730um 40.380um
paint li
box values 26.430um 37.930um 26.600um 40.380um
paint li
box values 23.500um 37.870um 23.790um 38.160um
paint li
box values 23.530um 37.870um 23.760um 38.160um
paint m1
box values 26.370um 37.870um 26.660um 38.160um
paint li
box values 26.400um 37.870um 26.630um 38.160um
paint m1
box values 28.660um 37.870um 39.720um 38.160um
paint mvpsd
box values 28.660um 40.360um 39.720um 40.650um
paint mvpsd
box values 28.660um 37.870um 28.950um 40.650um
paint mvpsd
box values 39.430um 37.870um 39.720um 40.650um
paint mvpsd
box values 28.720um 37.930um 39.660um 38.100um
paint li
box values 28.720um 40.420um 39.660um 40.590um
paint li
box values 28.720um 37.930um 28.890um 40.590um
paint li
box values 39.490um 37.930um 39.660um 40.590um
paint li
box values 28.660um 37.870um 28.950um 38.160um
paint li
box values 28.690um 37.870um 28.920um 38.160um
paint m1
box values 39.430um 37.870um 39.720um 38.160um
paint li
box values 39.460um 37.870um 39.690um 38.160um
paint m1
box values 41.720um 37.870um 44.880um 38.160um
paint mvpsd
box values 41.720um 40.150um 44.880um 40.440um
paint mvpsd
box values 41.720um 37.870um 42.010um 40.440um
paint mvpsd
box values 44.590um 37.870um 44.880um 40.440um
paint mvpsd
box values 41.780um 37.930um 44.820um 38.100um
paint li
box values 41.780um 40.210um 44.820um 40.380um
paint li
box values 41.780um 37.930um 41.950um 40.380um
paint li
box values 44.650um 37.930um 44.820um 40.380um
paint li
box values 41.720um 37.870um 42.010um 38.160um
paint li
box values 41.750um 37.870um 41.980um 38.160um
paint m1
box values 44.590um 37.870um 44.880um 38.160um
paint li
box values 44.620um 37.870um 44.850um 38.160um
paint m1
box values 21.400um 45.310um 24.920um 45.600um
paint mvnsd
box values 21.400um 47.830um 24.920um 48.120um
paint mvnsd
box values 21.400um 45.310um 21.690um 48.120um
paint mvnsd
box values 24.630um 45.310um 24.920um 48.120um
paint mvnsd
box values 21.460um 45.370um 24.860um 45.540um
paint li
box values 21.460um 47.890um 24.860um 48.060um
paint li
box values 21.460um 45.370um 21.630um 48.060um
paint li
box values 24.690um 45.370um 24.860um 48.060um
paint li
box values 21.400um 45.310um 21.690um 45.600um
paint li
box values 21.430um 45.310um 21.660um 45.600um
paint m1
box values 24.630um 45.310um 24.920um 45.600um
paint li
box values 24.660um 45.310um 24.890um 45.600um
paint m1
box values 27.580um 45.310um 40.800um 45.600um
paint mvnsd
box values 27.580um 49.210um 40.800um 49.500um
paint mvnsd
box values 27.580um 45.310um 27.870um 49.500um
paint mvnsd
box values 40.510um 45.310um 40.800um 49.500um
paint mvnsd
box values 27.640um 45.370um 40.740um 45.540um
paint li
box values 27.640um 49.270um 40.740um 49.440um
paint li
box values 27.640um 45.370um 27.810um 49.440um
paint li
box values 40.570um 45.370um 40.740um 49.440um
paint li
box values 27.580um 45.310um 27.870um 45.600um
paint li
box values 27.610um 45.310um 27.840um 45.600um
paint m1
box values 40.510um 45.310um 40.800um 45.600um
paint li
box values 40.540um 45.310um 40.770um 45.600um
paint m1
box values 43.460um 45.310um 46.980um 45.600um
paint mvnsd
box values 43.460um 47.830um 46.980um 48.120um
paint mvnsd
box values 43.460um 45.310um 43.750um 48.120um
paint mvnsd
box values 46.690um 45.310um 46.980um 48.120um
paint mvnsd
box values 43.520um 45.370um 46.920um 45.540um
paint li
box values 43.520um 47.890um 46.920um 48.060um
paint li
box values 43.520um 45.370um 43.690um 48.060um
paint li
box values 46.750um 45.370um 46.920um 48.060um
paint li
box values 43.460um 45.310um 43.750um 45.600um
paint li
box values 43.490um 45.310um 43.720um 45.600um
paint m1
box values 46.690um 45.310um 46.980um 45.600um
paint li
box values 46.720um 45.310um 46.950um 45.600um
paint m1
box values 8.320um 55.540um 16.660um 55.830um
paint mvpsd
box values 8.320um 62.400um 16.660um 62.690um
paint mvpsd
box values 8.320um 55.540um 8.610um 62.690um
paint mvpsd
box values 16.370um 55.540um 16.660um 62.690um
paint mvpsd
box values 8.380um 55.600um 16.600um 55.770um
paint li
box values 8.380um 62.460um 16.600um 62.630um
paint li
box values 8.380um 55.600um 8.550um 62.630um
paint li
box values 16.430um 55.600um 16.600um 62.630um
paint li
box values 8.320um 55.540um 8.610um 55.830um
paint li
box values 8.350um 55.540um 8.580um 55.830um
paint m1
box values 16.370um 55.540um 16.660um 55.830um
paint li
box values 16.400um 55.540um 16.630um 55.830um
paint m1
box values 18.660um 55.540um 50.720um 55.830um
paint mvpsd
box values 18.660um 62.400um 50.720um 62.690um
paint mvpsd
box values 18.660um 55.540um 18.950um 62.690um
paint mvpsd
box values 50.430um 55.540um 50.720um 62.690um
paint mvpsd
box values 18.720um 55.600um 50.660um 55.770um
paint li
box values 18.720um 62.460um 50.660um 62.630um
paint li
box values 18.720um 55.600um 18.890um 62.630um
paint li
box values 50.490um 55.600um 50.660um 62.630um
paint li
box values 18.660um 55.540um 18.950um 55.830um
paint li
box values 18.690um 55.540um 18.920um 55.830um
paint m1
box values 50.430um 55.540um 50.720um 55.830um
paint li
box values 50.460um 55.540um 50.690um 55.830um
paint m1
box values 52.720um 55.540um 60.060um 55.830um
paint mvpsd
box values 52.720um 61.400um 60.060um 61.690um
paint mvpsd
box values 52.720um 55.540um 53.010um 61.690um
paint mvpsd
box values 59.770um 55.540um 60.060um 61.690um
paint mvpsd
box values 52.780um 55.600um 60.000um 55.770um
paint li
box values 52.780um 61.460um 60.000um 61.630um
paint li
box values 52.780um 55.600um 52.950um 61.630um
paint li
box values 59.830um 55.600um 60.000um 61.630um
paint li
box values 52.720um 55.540um 53.010um 55.830um
paint li
box values 52.750um 55.540um 52.980um 55.830um
paint m1
box values 59.770um 55.540um 60.060um 55.830um
paint li
box values 59.800um 55.540um 60.030um 55.830um
paint m1
box values 20.540um 68.730um 47.840um 69.020um
paint mvnsd
box values 20.540um 74.830um 47.840um 75.120um
paint mvnsd
box values 20.540um 68.730um 20.830um 75.120um
paint mvnsd
box values 47.550um 68.730um 47.840um 75.120um
paint mvnsd
box values 20.600um 68.790um 47.780um 68.960um
paint li
box values 20.600um 74.890um 47.780um 75.060um
paint li
box values 20.600um 68.790um 20.770um 75.060um
paint li
box values 47.610um 68.790um 47.780um 75.060um
paint li
box values 20.540um 68.730um 20.830um 69.020um
paint li
box values 20.570um 68.730um 20.800um 69.020um
paint m1
box values 47.550um 68.730um 47.840um 69.020um
paint li
box values 47.580um 68.730um 47.810um 69.020um
paint m1
box values 2.820um 78.860um 5.840um 79.150um
paint mvnsd
box values 2.820um 84.960um 5.840um 85.250um
paint mvnsd
box values 2.820um 78.860um 3.110um 85.250um
paint mvnsd
box values 5.550um 78.860um 5.840um 85.250um
paint mvnsd
box values 2.880um 78.920um 5.780um 79.090um
paint li
box values 2.880um 85.020um 5.780um 85.190um
paint li
box values 2.880um 78.920um 3.050um 85.190um
paint li
box values 5.610um 78.920um 5.780um 85.190um
paint li
box values 2.820um 78.860um 3.110um 79.150um
paint li
box values 2.850um 78.860um 3.080um 79.150um
paint m1
box values 5.550um 78.860um 5.840um 79.150um
paint li
box values 5.580um 78.860um 5.810um 79.150um
paint m1
box values 8.500um 78.860um 59.880um 79.150um
paint mvnsd
box values 8.500um 95.050um 59.880um 95.340um
paint mvnsd
box values 8.500um 78.860um 8.790um 95.340um
paint mvnsd
box values 59.590um 78.860um 59.880um 95.340um
paint mvnsd
box values 8.560um 78.920um 59.820um 79.090um
paint li
box values 8.560um 95.110um 59.820um 95.280um
paint li
box values 8.560um 78.920um 8.730um 95.280um
paint li
box values 59.650um 78.920um 59.820um 95.280um
paint li
box values 8.500um 78.860um 8.790um 79.150um
paint li
box values 8.530um 78.860um 8.760um 79.150um
paint m1
box values 59.590um 78.860um 59.880um 79.150um
paint li
box values 59.620um 78.860um 59.850um 79.150um
paint m1
box values 62.540um 78.860um 65.560um 79.150um
paint mvnsd
box values 62.540um 84.960um 65.560um 85.250um
paint mvnsd
box values 62.540um 78.860um 62.830um 85.250um
paint mvnsd
box values 65.270um 78.860um 65.560um 85.250um
paint mvnsd
box values 62.600um 78.920um 65.500um 79.090um
paint li
box values 62.600um 85.020um 65.500um 85.190um
paint li
box values 62.600um 78.920um 62.770um 85.190um
paint li
box values 65.330um 78.920um 65.500um 85.190um
paint li
box values 62.540um 78.860um 62.830um 79.150um
paint li
box values 62.570um 78.860um 62.800um 79.150um
paint m1
box values 65.270um 78.860um 65.560um 79.150um
paint li
box values 65.300um 78.860um 65.530um 79.150um
paint m1
box values 7.800um 100.920um 60.580um 101.210um
paint mvpsd
box values 7.800um 118.470um 60.580um 118.760um
paint mvpsd
box values 7.800um 100.920um 8.090um 118.760um
paint mvpsd
box values 60.290um 100.920um 60.580um 118.760um
paint mvpsd
box values 7.860um 100.980um 60.520um 101.150um
paint li
box values 7.860um 118.530um 60.520um 118.700um
paint li
box values 7.860um 100.980um 8.030um 118.700um
paint li
box values 60.350um 100.980um 60.520um 118.700um
paint li
box values 7.800um 100.920um 8.090um 101.210um
paint li
box values 7.830um 100.920um 8.060um 101.210um
paint m1
box values 60.290um 100.920um 60.580um 101.210um
paint li
box values 60.320um 100.920um 60.550um 101.210um
paint m1
box values 6.565um 122.500um 61.815um 122.790um
paint psd
box values 6.565um 147.470um 61.815um 147.760um
paint psd
box values 6.565um 122.500um 6.855um 147.760um
paint psd
box values 61.525um 122.500um 61.815um 147.760um
paint psd
box values 6.625um 122.560um 61.755um 122.730um
paint li
box values 6.625um 147.530um 61.755um 147.700um
paint li
box values 6.625um 122.560um 6.795um 147.700um
paint li
box values 61.585um 122.560um 61.755um 147.700um
paint li
box values 6.565um 122.500um 6.855um 122.790um
paint li
box values 6.595um 122.500um 6.825um 122.790um
paint m1
box values 61.525um 122.500um 61.815um 122.790um
paint li
box values 61.555um 122.500um 61.785um 122.790um
paint m1
box values 8.500um 86.955um 59.880um 87.245um
paint mvnsd
box values 8.560um 87.015um 59.820um 87.185um
paint li
box values 7.800um 109.695um 60.580um 109.985um
paint mvpsd
box values 7.860um 109.755um 60.520um 109.925um
paint li
box values 13.140um 9.925um 13.640um 12.880um
paint m4
box values 13.140um 12.380um 13.640um 12.880um
paint m3
box values 13.990um 2.840um 14.390um 6.270um
paint m3
box values 22.050um 10.405um 22.310um 12.330um
paint m1
box values 22.050um 12.010um 22.310um 12.330um
paint m1
box values 22.840um 10.405um 23.100um 12.330um
paint m1
box values 22.840um 12.010um 23.100um 12.330um
paint m1
box values 21.670um 3.800um 21.900um 6.170um
paint m1
box values 21.655um 3.800um 21.915um 4.120um
paint m1
box values 22.460um 3.340um 22.690um 6.170um
paint m1
box values 22.445um 3.340um 22.705um 3.660um
paint m1
box values 23.250um 3.800um 23.480um 6.170um
paint m1
box values 23.235um 3.800um 23.495um 4.120um
paint m1
box values 24.880um 10.405um 25.140um 12.790um
paint m1
box values 24.880um 12.470um 25.140um 12.790um
paint m1
box values 24.500um 4.260um 24.730um 6.170um
paint m1
box values 24.485um 4.260um 24.745um 4.580um
paint m1
box values 25.290um 3.340um 25.520um 6.170um
paint m1
box values 25.275um 3.340um 25.535um 3.660um
paint m1
box values 30.050um 10.180um 30.310um 12.330um
paint m1
box values 30.050um 12.010um 30.310um 12.330um
paint m1
box values 29.670um 3.800um 29.900um 5.990um
paint m1
box values 29.655um 3.800um 29.915um 4.120um
paint m1
box values 30.460um 2.880um 30.690um 5.990um
paint m1
box values 30.445um 2.880um 30.705um 3.200um
paint m1
box values 31.730um 8.180um 31.990um 12.790um
paint m1
box values 31.730um 12.470um 31.990um 12.790um
paint m1
box values 31.350um 4.260um 31.580um 5.990um
paint m1
box values 31.335um 4.260um 31.595um 4.580um
paint m1
box values 32.140um 2.880um 32.370um 5.990um
paint m1
box values 32.125um 2.880um 32.385um 3.200um
paint m1
box values 36.390um 8.180um 36.650um 12.790um
paint m1
box values 36.390um 12.470um 36.650um 12.790um
paint m1
box values 36.800um 4.260um 37.030um 5.990um
paint m1
box values 36.785um 4.260um 37.045um 4.580um
paint m1
box values 36.010um 2.880um 36.240um 5.990um
paint m1
box values 35.995um 2.880um 36.255um 3.200um
paint m1
box values 38.070um 10.180um 38.330um 12.330um
paint m1
box values 38.070um 12.010um 38.330um 12.330um
paint m1
box values 38.480um 3.800um 38.710um 5.990um
paint m1
box values 38.465um 3.800um 38.725um 4.120um
paint m1
box values 37.690um 2.880um 37.920um 5.990um
paint m1
box values 37.675um 2.880um 37.935um 3.200um
paint m1
box values 43.240um 10.405um 43.500um 12.790um
paint m1
box values 43.240um 12.470um 43.500um 12.790um
paint m1
box values 43.650um 4.260um 43.880um 6.170um
paint m1
box values 43.635um 4.260um 43.895um 4.580um
paint m1
box values 42.860um 3.340um 43.090um 6.170um
paint m1
box values 42.845um 3.340um 43.105um 3.660um
paint m1
box values 46.070um 10.405um 46.330um 12.330um
paint m1
box values 46.070um 12.010um 46.330um 12.330um
paint m1
box values 45.280um 10.405um 45.540um 12.330um
paint m1
box values 45.280um 12.010um 45.540um 12.330um
paint m1
box values 46.480um 3.800um 46.710um 6.170um
paint m1
box values 46.465um 3.800um 46.725um 4.120um
paint m1
box values 45.690um 3.340um 45.920um 6.170um
paint m1
box values 45.675um 3.340um 45.935um 3.660um
paint m1
box values 44.900um 3.800um 45.130um 6.170um
paint m1
box values 44.885um 3.800um 45.145um 4.120um
paint m1
box values 54.740um 9.925um 55.240um 12.880um
paint m4
box values 54.740um 12.380um 55.240um 12.880um
paint m3
box values 53.990um 2.840um 54.390um 6.270um
paint m3
box values 13.060um 22.125um 13.320um 24.710um
paint m1
box values 13.060um 24.390um 13.320um 24.710um
paint m1
box values 14.350um 22.125um 14.610um 24.710um
paint m1
box values 14.350um 24.390um 14.610um 24.710um
paint m1
box values 15.640um 22.125um 15.900um 24.710um
paint m1
box values 15.640um 24.390um 15.900um 24.710um
paint m1
box values 16.930um 22.125um 17.190um 24.710um
paint m1
box values 16.930um 24.390um 17.190um 24.710um
paint m1
box values 18.220um 22.125um 18.480um 24.710um
paint m1
box values 18.220um 24.390um 18.480um 24.710um
paint m1
box values 19.510um 22.125um 19.770um 24.710um
paint m1
box values 19.510um 24.390um 19.770um 24.710um
paint m1
box values 12.430um 14.190um 12.660um 16.560um
paint m1
box values 12.415um 14.190um 12.675um 14.510um
paint m1
box values 13.720um 13.730um 13.950um 16.560um
paint m1
box values 13.705um 13.730um 13.965um 14.050um
paint m1
box values 15.010um 14.190um 15.240um 16.560um
paint m1
box values 14.995um 14.190um 15.255um 14.510um
paint m1
box values 16.300um 13.730um 16.530um 16.560um
paint m1
box values 16.285um 13.730um 16.545um 14.050um
paint m1
box values 17.590um 14.190um 17.820um 16.560um
paint m1
box values 17.575um 14.190um 17.835um 14.510um
paint m1
box values 18.880um 13.730um 19.110um 16.560um
paint m1
box values 18.865um 13.730um 19.125um 14.050um
paint m1
box values 20.170um 14.190um 20.400um 16.560um
paint m1
box values 20.155um 14.190um 20.415um 14.510um
paint m1
box values 21.800um 18.795um 22.060um 23.790um
paint m1
box values 21.800um 23.470um 22.060um 23.790um
paint m1
box values 21.420um 14.650um 21.650um 16.560um
paint m1
box values 21.405um 14.650um 21.665um 14.970um
paint m1
box values 22.210um 14.190um 22.440um 16.560um
paint m1
box values 22.195um 14.190um 22.455um 14.510um
paint m1
box values 26.970um 17.570um 27.230um 23.790um
paint m1
box values 26.970um 23.470um 27.230um 23.790um
paint m1
box values 26.590um 14.650um 26.820um 16.380um
paint m1
box values 26.575um 14.650um 26.835um 14.970um
paint m1
box values 27.380um 14.190um 27.610um 16.380um
paint m1
box values 27.365um 14.190um 27.625um 14.510um
paint m1
box values 28.900um 21.900um 29.160um 24.250um
paint m1
box values 28.900um 23.930um 29.160um 24.250um
paint m1
box values 30.190um 21.900um 30.450um 24.250um
paint m1
box values 30.190um 23.930um 30.450um 24.250um
paint m1
box values 31.480um 21.900um 31.740um 24.250um
paint m1
box values 31.480um 23.930um 31.740um 24.250um
paint m1
box values 28.270um 14.190um 28.500um 16.380um
paint m1
box values 28.255um 14.190um 28.515um 14.510um
paint m1
box values 29.560um 13.270um 29.790um 16.380um
paint m1
box values 29.545um 13.270um 29.805um 13.590um
paint m1
box values 30.850um 14.190um 31.080um 16.380um
paint m1
box values 30.835um 14.190um 31.095um 14.510um
paint m1
box values 32.140um 13.270um 32.370um 16.380um
paint m1
box values 32.125um 13.270um 32.385um 13.590um
paint m1
box values 39.220um 21.900um 39.480um 24.250um
paint m1
box values 39.220um 23.930um 39.480um 24.250um
paint m1
box values 37.930um 21.900um 38.190um 24.250um
paint m1
box values 37.930um 23.930um 38.190um 24.250um
paint m1
box values 36.640um 21.900um 36.900um 24.250um
paint m1
box values 36.640um 23.930um 36.900um 24.250um
paint m1
box values 39.880um 14.190um 40.110um 16.380um
paint m1
box values 39.865um 14.190um 40.125um 14.510um
paint m1
box values 38.590um 13.270um 38.820um 16.380um
paint m1
box values 38.575um 13.270um 38.835um 13.590um
paint m1
box values 37.300um 14.190um 37.530um 16.380um
paint m1
box values 37.285um 14.190um 37.545um 14.510um
paint m1
box values 36.010um 13.270um 36.240um 16.380um
paint m1
box values 35.995um 13.270um 36.255um 13.590um
paint m1
box values 41.150um 17.570um 41.410um 23.790um
paint m1
box values 41.150um 23.470um 41.410um 23.790um
paint m1
box values 41.560um 14.650um 41.790um 16.380um
paint m1
box values 41.545um 14.650um 41.805um 14.970um
paint m1
box values 40.770um 14.190um 41.000um 16.380um
paint m1
box values 40.755um 14.190um 41.015um 14.510um
paint m1
box values 46.320um 18.795um 46.580um 23.790um
paint m1
box values 46.320um 23.470um 46.580um 23.790um
paint m1
box values 46.730um 14.650um 46.960um 16.560um
paint m1
box values 46.715um 14.650um 46.975um 14.970um
paint m1
box values 45.940um 14.190um 46.170um 16.560um
paint m1
box values 45.925um 14.190um 46.185um 14.510um
paint m1
box values 55.060um 22.125um 55.320um 24.710um
paint m1
box values 55.060um 24.390um 55.320um 24.710um
paint m1
box values 53.770um 22.125um 54.030um 24.710um
paint m1
box values 53.770um 24.390um 54.030um 24.710um
paint m1
box values 52.480um 22.125um 52.740um 24.710um
paint m1
box values 52.480um 24.390um 52.740um 24.710um
paint m1
box values 51.190um 22.125um 51.450um 24.710um
paint m1
box values 51.190um 24.390um 51.450um 24.710um
paint m1
box values 49.900um 22.125um 50.160um 24.710um
paint m1
box values 49.900um 24.390um 50.160um 24.710um
paint m1
box values 48.610um 22.125um 48.870um 24.710um
paint m1
box values 48.610um 24.390um 48.870um 24.710um
paint m1
box values 55.720um 14.190um 55.950um 16.560um
paint m1
box values 55.705um 14.190um 55.965um 14.510um
paint m1
box values 54.430um 13.730um 54.660um 16.560um
paint m1
box values 54.415um 13.730um 54.675um 14.050um
paint m1
box values 53.140um 14.190um 53.370um 16.560um
paint m1
box values 53.125um 14.190um 53.385um 14.510um
paint m1
box values 51.850um 13.730um 52.080um 16.560um
paint m1
box values 51.835um 13.730um 52.095um 14.050um
paint m1
box values 50.560um 14.190um 50.790um 16.560um
paint m1
box values 50.545um 14.190um 50.805um 14.510um
paint m1
box values 49.270um 13.730um 49.500um 16.560um
paint m1
box values 49.255um 13.730um 49.515um 14.050um
paint m1
box values 47.980um 14.190um 48.210um 16.560um
paint m1
box values 47.965um 14.190um 48.225um 14.510um
paint m1
box values 18.330um 32.715um 18.590um 35.300um
paint m1
box values 18.330um 34.980um 18.590um 35.300um
paint m1
box values 19.120um 32.715um 19.380um 35.300um
paint m1
box values 19.120um 34.980um 19.380um 35.300um
paint m1
box values 17.950um 25.190um 18.180um 28.480um
paint m1
box values 17.935um 25.190um 18.195um 25.510um
paint m1
box values 18.740um 26.110um 18.970um 28.480um
paint m1
box values 18.725um 26.110um 18.985um 26.430um
paint m1
box values 19.530um 25.190um 19.760um 28.480um
paint m1
box values 19.515um 25.190um 19.775um 25.510um
paint m1
box values 21.160um 30.715um 21.420um 35.300um
paint m1
box values 21.160um 34.980um 21.420um 35.300um
paint m1
box values 20.780um 26.570um 21.010um 28.480um
paint m1
box values 20.765um 26.570um 21.025um 26.890um
paint m1
box values 21.570um 25.650um 21.800um 28.480um
paint m1
box values 21.555um 25.650um 21.815um 25.970um
paint m1
box values 23.200um 30.715um 23.460um 34.840um
paint m1
box values 23.200um 34.520um 23.460um 34.840um
paint m1
box values 22.820um 26.570um 23.050um 28.480um
paint m1
box values 22.805um 26.570um 23.065um 26.890um
paint m1
box values 23.610um 25.650um 23.840um 28.480um
paint m1
box values 23.595um 25.650um 23.855um 25.970um
paint m1
box values 28.370um 32.490um 28.630um 35.300um
paint m1
box values 28.370um 34.980um 28.630um 35.300um
paint m1
box values 27.990um 25.650um 28.220um 28.300um
paint m1
box values 27.975um 25.650um 28.235um 25.970um
paint m1
box values 28.780um 26.110um 29.010um 28.300um
paint m1
box values 28.765um 26.110um 29.025um 26.430um
paint m1
box values 30.050um 29.490um 30.310um 35.300um
paint m1
box values 30.050um 34.980um 30.310um 35.300um
paint m1
box values 29.670um 26.570um 29.900um 28.300um
paint m1
box values 29.655um 26.570um 29.915um 26.890um
paint m1
box values 30.460um 26.570um 30.690um 28.300um
paint m1
box values 30.445um 26.570um 30.705um 26.890um
paint m1
box values 31.730um 29.490um 31.990um 34.840um
paint m1
box values 31.730um 34.520um 31.990um 34.840um
paint m1
box values 31.350um 26.570um 31.580um 28.300um
paint m1
box values 31.335um 26.570um 31.595um 26.890um
paint m1
box values 32.140um 25.190um 32.370um 28.300um
paint m1
box values 32.125um 25.190um 32.385um 25.510um
paint m1
box values 36.390um 29.490um 36.650um 34.380um
paint m1
box values 36.390um 34.060um 36.650um 34.380um
paint m1
box values 36.800um 26.570um 37.030um 28.300um
paint m1
box values 36.785um 26.570um 37.045um 26.890um
paint m1
box values 36.010um 25.190um 36.240um 28.300um
paint m1
box values 35.995um 25.190um 36.255um 25.510um
paint m1
box values 38.070um 29.490um 38.330um 35.300um
paint m1
box values 38.070um 34.980um 38.330um 35.300um
paint m1
box values 38.480um 26.570um 38.710um 28.300um
paint m1
box values 38.465um 26.570um 38.725um 26.890um
paint m1
box values 37.690um 26.570um 37.920um 28.300um
paint m1
box values 37.675um 26.570um 37.935um 26.890um
paint m1
box values 39.750um 32.490um 40.010um 35.300um
paint m1
box values 39.750um 34.980um 40.010um 35.300um
paint m1
box values 40.160um 25.650um 40.390um 28.300um
paint m1
box values 40.145um 25.650um 40.405um 25.970um
paint m1
box values 39.370um 26.110um 39.600um 28.300um
paint m1
box values 39.355um 26.110um 39.615um 26.430um
paint m1
box values 44.920um 30.715um 45.180um 34.380um
paint m1
box values 44.920um 34.060um 45.180um 34.380um
paint m1
box values 45.330um 26.570um 45.560um 28.480um
paint m1
box values 45.315um 26.570um 45.575um 26.890um
paint m1
box values 44.540um 25.650um 44.770um 28.480um
paint m1
box values 44.525um 25.650um 44.785um 25.970um
paint m1
box values 46.960um 30.715um 47.220um 35.300um
paint m1
box values 46.960um 34.980um 47.220um 35.300um
paint m1
box values 47.370um 26.570um 47.600um 28.480um
paint m1
box values 47.355um 26.570um 47.615um 26.890um
paint m1
box values 46.580um 25.650um 46.810um 28.480um
paint m1
box values 46.565um 25.650um 46.825um 25.970um
paint m1
box values 49.790um 32.715um 50.050um 35.300um
paint m1
box values 49.790um 34.980um 50.050um 35.300um
paint m1
box values 49.000um 32.715um 49.260um 35.300um
paint m1
box values 49.000um 34.980um 49.260um 35.300um
paint m1
box values 50.200um 25.190um 50.430um 28.480um
paint m1
box values 50.185um 25.190um 50.445um 25.510um
paint m1
box values 49.410um 26.110um 49.640um 28.480um
paint m1
box values 49.395um 26.110um 49.655um 26.430um
paint m1
box values 48.620um 25.190um 48.850um 28.480um
paint m1
box values 48.605um 25.190um 48.865um 25.510um
paint m1
box values 24.950um 39.500um 25.210um 42.280um
paint m1
box values 24.950um 41.960um 25.210um 42.280um
paint m1
box values 24.320um 36.700um 24.550um 38.890um
paint m1
box values 24.305um 36.700um 24.565um 37.020um
paint m1
box values 25.610um 37.160um 25.840um 38.890um
paint m1
box values 25.595um 37.160um 25.855um 37.480um
paint m1
box values 29.860um 39.710um 30.120um 42.740um
paint m1
box values 29.860um 42.420um 30.120um 42.740um
paint m1
box values 29.480um 35.780um 29.710um 38.890um
paint m1
box values 29.465um 35.780um 29.725um 36.100um
paint m1
box values 30.270um 35.780um 30.500um 38.890um
paint m1
box values 30.255um 35.780um 30.515um 36.100um
paint m1
box values 31.540um 39.710um 31.800um 41.360um
paint m1
box values 31.540um 41.040um 31.800um 41.360um
paint m1
box values 31.160um 36.700um 31.390um 38.890um
paint m1
box values 31.145um 36.700um 31.405um 37.020um
paint m1
box values 31.950um 35.780um 32.180um 38.890um
paint m1
box values 31.935um 35.780um 32.195um 36.100um
paint m1
box values 33.220um 39.710um 33.480um 41.820um
paint m1
box values 33.220um 41.500um 33.480um 41.820um
paint m1
box values 32.840um 36.240um 33.070um 38.890um
paint m1
box values 32.825um 36.240um 33.085um 36.560um
paint m1
box values 33.630um 35.780um 33.860um 38.890um
paint m1
box values 33.615um 35.780um 33.875um 36.100um
paint m1
box values 34.900um 39.710um 35.160um 41.820um
paint m1
box values 34.900um 41.500um 35.160um 41.820um
paint m1
box values 35.310um 36.240um 35.540um 38.890um
paint m1
box values 35.295um 36.240um 35.555um 36.560um
paint m1
box values 34.520um 35.780um 34.750um 38.890um
paint m1
box values 34.505um 35.780um 34.765um 36.100um
paint m1
box values 36.580um 39.710um 36.840um 41.360um
paint m1
box values 36.580um 41.040um 36.840um 41.360um
paint m1
box values 36.990um 36.700um 37.220um 38.890um
paint m1
box values 36.975um 36.700um 37.235um 37.020um
paint m1
box values 36.200um 35.780um 36.430um 38.890um
paint m1
box values 36.185um 35.780um 36.445um 36.100um
paint m1
box values 38.260um 39.710um 38.520um 42.740um
paint m1
box values 38.260um 42.420um 38.520um 42.740um
paint m1
box values 38.670um 35.780um 38.900um 38.890um
paint m1
box values 38.655um 35.780um 38.915um 36.100um
paint m1
box values 37.880um 35.780um 38.110um 38.890um
paint m1
box values 37.865um 35.780um 38.125um 36.100um
paint m1
box values 43.170um 39.500um 43.430um 42.280um
paint m1
box values 43.170um 41.960um 43.430um 42.280um
paint m1
box values 43.830um 36.240um 44.060um 38.890um
paint m1
box values 43.815um 36.240um 44.075um 36.560um
paint m1
box values 42.540um 37.160um 42.770um 38.890um
paint m1
box values 42.525um 37.160um 42.785um 37.480um
paint m1
box values 23.030um 47.165um 23.290um 51.590um
paint m1
box values 23.030um 51.270um 23.290um 51.590um
paint m1
box values 22.400um 44.140um 22.630um 46.510um
paint m1
box values 22.385um 44.140um 22.645um 44.460um
paint m1
box values 23.690um 44.600um 23.920um 46.510um
paint m1
box values 23.675um 44.600um 23.935um 44.920um
paint m1
box values 28.960um 48.545um 29.220um 51.130um
paint m1
box values 28.960um 50.810um 29.220um 51.130um
paint m1
box values 28.580um 43.220um 28.810um 46.510um
paint m1
box values 28.565um 43.220um 28.825um 43.540um
paint m1
box values 29.370um 43.220um 29.600um 46.510um
paint m1
box values 29.355um 43.220um 29.615um 43.540um
paint m1
box values 31.000um 48.545um 31.260um 50.210um
paint m1
box values 31.000um 49.890um 31.260um 50.210um
paint m1
box values 30.620um 44.140um 30.850um 46.510um
paint m1
box values 30.605um 44.140um 30.865um 44.460um
paint m1
box values 31.410um 43.220um 31.640um 46.510um
paint m1
box values 31.395um 43.220um 31.655um 43.540um
paint m1
box values 33.040um 48.545um 33.300um 50.670um
paint m1
box values 33.040um 50.350um 33.300um 50.670um
paint m1
box values 32.660um 43.680um 32.890um 46.510um
paint m1
box values 32.645um 43.680um 32.905um 44.000um
paint m1
box values 33.450um 43.220um 33.680um 46.510um
paint m1
box values 33.435um 43.220um 33.695um 43.540um
paint m1
box values 35.080um 48.545um 35.340um 50.670um
paint m1
box values 35.080um 50.350um 35.340um 50.670um
paint m1
box values 35.490um 43.680um 35.720um 46.510um
paint m1
box values 35.475um 43.680um 35.735um 44.000um
paint m1
box values 34.700um 43.220um 34.930um 46.510um
paint m1
box values 34.685um 43.220um 34.945um 43.540um
paint m1
box values 37.120um 48.545um 37.380um 50.210um
paint m1
box values 37.120um 49.890um 37.380um 50.210um
paint m1
box values 37.530um 44.140um 37.760um 46.510um
paint m1
box values 37.515um 44.140um 37.775um 44.460um
paint m1
box values 36.740um 43.220um 36.970um 46.510um
paint m1
box values 36.725um 43.220um 36.985um 43.540um
paint m1
box values 39.160um 48.545um 39.420um 51.130um
paint m1
box values 39.160um 50.810um 39.420um 51.130um
paint m1
box values 39.570um 43.220um 39.800um 46.510um
paint m1
box values 39.555um 43.220um 39.815um 43.540um
paint m1
box values 38.780um 43.220um 39.010um 46.510um
paint m1
box values 38.765um 43.220um 39.025um 43.540um
paint m1
box values 45.090um 47.165um 45.350um 51.590um
paint m1
box values 45.090um 51.270um 45.350um 51.590um
paint m1
box values 45.750um 43.680um 45.980um 46.510um
paint m1
box values 45.735um 43.680um 45.995um 44.000um
paint m1
box values 44.460um 44.600um 44.690um 46.510um
paint m1
box values 44.445um 44.600um 44.705um 44.920um
paint m1
box values 11.270um 61.750um 11.530um 64.780um
paint m1
box values 11.270um 64.460um 11.530um 64.780um
paint m1
box values 9.140um 53.910um 9.370um 56.560um
paint m1
box values 9.125um 53.910um 9.385um 54.230um
paint m1
box values 13.430um 52.070um 13.660um 56.560um
paint m1
box values 13.415um 52.070um 13.675um 52.390um
paint m1
box values 14.950um 58.750um 15.210um 64.320um
paint m1
box values 14.950um 64.000um 15.210um 64.320um
paint m1
box values 14.320um 53.450um 14.550um 56.560um
paint m1
box values 14.305um 53.450um 14.565um 53.770um
paint m1
box values 15.610um 52.070um 15.840um 56.560um
paint m1
box values 15.595um 52.070um 15.855um 52.390um
paint m1
box values 21.610um 61.750um 21.870um 65.240um
paint m1
box values 21.610um 64.920um 21.870um 65.240um
paint m1
box values 19.480um 52.070um 19.710um 56.560um
paint m1
box values 19.465um 52.070um 19.725um 52.390um
paint m1
box values 23.770um 52.070um 24.000um 56.560um
paint m1
box values 23.755um 52.070um 24.015um 52.390um
paint m1
box values 26.790um 61.750um 27.050um 64.780um
paint m1
box values 26.790um 64.460um 27.050um 64.780um
paint m1
box values 24.660um 52.530um 24.890um 56.560um
paint m1
box values 24.645um 52.530um 24.905um 52.850um
paint m1
box values 28.950um 52.070um 29.180um 56.560um
paint m1
box values 28.935um 52.070um 29.195um 52.390um
paint m1
box values 31.970um 60.500um 32.230um 64.780um
paint m1
box values 31.970um 64.460um 32.230um 64.780um
paint m1
box values 29.840um 54.830um 30.070um 56.560um
paint m1
box values 29.825um 54.830um 30.085um 55.150um
paint m1
box values 34.130um 52.070um 34.360um 56.560um
paint m1
box values 34.115um 52.070um 34.375um 52.390um
paint m1
box values 37.150um 60.500um 37.410um 64.780um
paint m1
box values 37.150um 64.460um 37.410um 64.780um
paint m1
box values 39.310um 54.830um 39.540um 56.560um
paint m1
box values 39.295um 54.830um 39.555um 55.150um
paint m1
box values 35.020um 52.070um 35.250um 56.560um
paint m1
box values 35.005um 52.070um 35.265um 52.390um
paint m1
box values 42.330um 61.750um 42.590um 64.780um
paint m1
box values 42.330um 64.460um 42.590um 64.780um
paint m1
box values 44.490um 52.990um 44.720um 56.560um
paint m1
box values 44.475um 52.990um 44.735um 53.310um
paint m1
box values 40.200um 52.070um 40.430um 56.560um
paint m1
box values 40.185um 52.070um 40.445um 52.390um
paint m1
box values 47.510um 61.750um 47.770um 65.240um
paint m1
box values 47.510um 64.920um 47.770um 65.240um
paint m1
box values 49.670um 52.070um 49.900um 56.560um
paint m1
box values 49.655um 52.070um 49.915um 52.390um
paint m1
box values 45.380um 52.070um 45.610um 56.560um
paint m1
box values 45.365um 52.070um 45.625um 52.390um
paint m1
box values 54.670um 60.750um 54.930um 63.400um
paint m1
box values 54.670um 63.080um 54.930um 63.400um
paint m1
box values 53.540um 54.830um 53.770um 56.560um
paint m1
box values 53.525um 54.830um 53.785um 55.150um
paint m1
box values 55.830um 53.910um 56.060um 56.560um
paint m1
box values 55.815um 53.910um 56.075um 54.230um
paint m1
box values 57.850um 60.750um 58.110um 63.860um
paint m1
box values 57.850um 63.540um 58.110um 63.860um
paint m1
box values 56.720um 54.370um 56.950um 56.560um
paint m1
box values 56.705um 54.370um 56.965um 54.690um
paint m1
box values 59.010um 53.910um 59.240um 56.560um
paint m1
box values 58.995um 53.910um 59.255um 54.230um
paint m1
box values 22.170um 74.165um 22.430um 76.290um
paint m1
box values 22.170um 75.970um 22.430um 76.290um
paint m1
box values 21.540um 66.640um 21.770um 69.930um
paint m1
box values 21.525um 66.640um 21.785um 66.960um
paint m1
box values 22.830um 66.180um 23.060um 69.930um
paint m1
box values 22.815um 66.180um 23.075um 66.500um
paint m1
box values 24.710um 74.165um 24.970um 76.290um
paint m1
box values 24.710um 75.970um 24.970um 76.290um
paint m1
box values 24.080um 67.100um 24.310um 69.930um
paint m1
box values 24.065um 67.100um 24.325um 67.420um
paint m1
box values 25.370um 66.180um 25.600um 69.930um
paint m1
box values 25.355um 66.180um 25.615um 66.500um
paint m1
box values 27.250um 72.165um 27.510um 76.290um
paint m1
box values 27.250um 75.970um 27.510um 76.290um
paint m1
box values 26.620um 67.560um 26.850um 69.930um
paint m1
box values 26.605um 67.560um 26.865um 67.880um
paint m1
box values 27.910um 66.180um 28.140um 69.930um
paint m1
box values 27.895um 66.180um 28.155um 66.500um
paint m1
box values 29.790um 72.165um 30.050um 76.290um
paint m1
box values 29.790um 75.970um 30.050um 76.290um
paint m1
box values 29.160um 68.020um 29.390um 69.930um
paint m1
box values 29.145um 68.020um 29.405um 68.340um
paint m1
box values 30.450um 66.180um 30.680um 69.930um
paint m1
box values 30.435um 66.180um 30.695um 66.500um
paint m1
box values 32.330um 74.165um 32.590um 75.830um
paint m1
box values 32.330um 75.510um 32.590um 75.830um
paint m1
box values 31.700um 65.720um 31.930um 69.930um
paint m1
box values 31.685um 65.720um 31.945um 66.040um
paint m1
box values 32.990um 67.560um 33.220um 69.930um
paint m1
box values 32.975um 67.560um 33.235um 67.880um
paint m1
box values 34.870um 74.165um 35.130um 75.830um
paint m1
box values 34.870um 75.510um 35.130um 75.830um
paint m1
box values 34.240um 65.720um 34.470um 69.930um
paint m1
box values 34.225um 65.720um 34.485um 66.040um
paint m1
box values 35.530um 68.020um 35.760um 69.930um
paint m1
box values 35.515um 68.020um 35.775um 68.340um
paint m1
box values 38.910um 74.165um 39.170um 75.830um
paint m1
box values 38.910um 75.510um 39.170um 75.830um
paint m1
box values 36.780um 68.020um 37.010um 69.930um
paint m1
box values 36.765um 68.020um 37.025um 68.340um
paint m1
box values 41.070um 66.180um 41.300um 69.930um
paint m1
box values 41.055um 66.180um 41.315um 66.500um
paint m1
box values 44.450um 74.165um 44.710um 75.830um
paint m1
box values 44.450um 75.510um 44.710um 75.830um
paint m1
box values 42.320um 67.560um 42.550um 69.930um
paint m1
box values 42.305um 67.560um 42.565um 67.880um
paint m1
box values 46.610um 66.180um 46.840um 69.930um
paint m1
box values 46.595um 66.180um 46.855um 66.500um
paint m1
box values 4.200um 84.295um 4.460um 96.970um
paint m1
box values 4.200um 96.650um 4.460um 96.970um
paint m1
box values 3.820um 77.230um 4.050um 80.060um
paint m1
box values 3.805um 77.230um 4.065um 77.550um
paint m1
box values 4.610um 77.690um 4.840um 80.060um
paint m1
box values 4.595um 77.690um 4.855um 78.010um
paint m1
box values 11.630um 85.295um 11.890um 86.630um
paint m1
box values 11.630um 86.310um 11.890um 86.630um
paint m1
box values 9.500um 76.770um 9.730um 80.060um
paint m1
box values 9.485um 76.770um 9.745um 77.090um
paint m1
box values 13.790um 76.770um 14.020um 80.060um
paint m1
box values 13.775um 76.770um 14.035um 77.090um
paint m1
box values 17.170um 85.295um 17.430um 86.170um
paint m1
box values 17.170um 85.850um 17.430um 86.170um
paint m1
box values 21.460um 85.295um 21.720um 86.170um
paint m1
box values 21.460um 85.850um 21.720um 86.170um
paint m1
box values 15.040um 77.690um 15.270um 80.060um
paint m1
box values 15.025um 77.690um 15.285um 78.010um
paint m1
box values 19.330um 76.770um 19.560um 80.060um
paint m1
box values 19.315um 76.770um 19.575um 77.090um
paint m1
box values 23.620um 77.690um 23.850um 80.060um
paint m1
box values 23.605um 77.690um 23.865um 78.010um
paint m1
box values 27.000um 85.295um 27.260um 86.170um
paint m1
box values 27.000um 85.850um 27.260um 86.170um
paint m1
box values 31.290um 85.295um 31.550um 86.170um
paint m1
box values 31.290um 85.850um 31.550um 86.170um
paint m1
box values 24.870um 78.150um 25.100um 80.060um
paint m1
box values 24.855um 78.150um 25.115um 78.470um
paint m1
box values 29.160um 76.770um 29.390um 80.060um
paint m1
box values 29.145um 76.770um 29.405um 77.090um
paint m1
box values 33.450um 78.150um 33.680um 80.060um
paint m1
box values 33.435um 78.150um 33.695um 78.470um
paint m1
box values 36.830um 85.295um 37.090um 86.170um
paint m1
box values 36.830um 85.850um 37.090um 86.170um
paint m1
box values 41.120um 85.295um 41.380um 86.170um
paint m1
box values 41.120um 85.850um 41.380um 86.170um
paint m1
box values 34.700um 77.690um 34.930um 80.060um
paint m1
box values 34.685um 77.690um 34.945um 78.010um
paint m1
box values 38.990um 76.770um 39.220um 80.060um
paint m1
box values 38.975um 76.770um 39.235um 77.090um
paint m1
box values 43.280um 77.690um 43.510um 80.060um
paint m1
box values 43.265um 77.690um 43.525um 78.010um
paint m1
box values 46.660um 85.295um 46.920um 86.170um
paint m1
box values 46.660um 85.850um 46.920um 86.170um
paint m1
box values 50.950um 85.295um 51.210um 86.170um
paint m1
box values 50.950um 85.850um 51.210um 86.170um
paint m1
box values 44.530um 78.150um 44.760um 80.060um
paint m1
box values 44.515um 78.150um 44.775um 78.470um
paint m1
box values 48.820um 76.770um 49.050um 80.060um
paint m1
box values 48.805um 76.770um 49.065um 77.090um
paint m1
box values 53.110um 78.150um 53.340um 80.060um
paint m1
box values 53.095um 78.150um 53.355um 78.470um
paint m1
box values 56.490um 85.295um 56.750um 86.630um
paint m1
box values 56.490um 86.310um 56.750um 86.630um
paint m1
box values 54.360um 76.770um 54.590um 80.060um
paint m1
box values 54.345um 76.770um 54.605um 77.090um
paint m1
box values 58.650um 76.770um 58.880um 80.060um
paint m1
box values 58.635um 76.770um 58.895um 77.090um
paint m1
box values 11.630um 94.385um 11.890um 96.510um
paint m1
box values 11.630um 96.190um 11.890um 96.510um
paint m1
box values 9.500um 87.110um 9.730um 89.150um
paint m1
box values 9.485um 87.110um 9.745um 87.430um
paint m1
box values 13.790um 87.110um 14.020um 89.150um
paint m1
box values 13.775um 87.110um 14.035um 87.430um
paint m1
box values 17.170um 94.385um 17.430um 96.050um
paint m1
box values 17.170um 95.730um 17.430um 96.050um
paint m1
box values 21.460um 94.385um 21.720um 96.050um
paint m1
box values 21.460um 95.730um 21.720um 96.050um
paint m1
box values 15.040um 88.030um 15.270um 89.150um
paint m1
box values 15.025um 88.030um 15.285um 88.350um
paint m1
box values 19.330um 87.110um 19.560um 89.150um
paint m1
box values 19.315um 87.110um 19.575um 87.430um
paint m1
box values 23.620um 88.030um 23.850um 89.150um
paint m1
box values 23.605um 88.030um 23.865um 88.350um
paint m1
box values 27.000um 94.385um 27.260um 96.050um
paint m1
box values 27.000um 95.730um 27.260um 96.050um
paint m1
box values 31.290um 94.385um 31.550um 96.050um
paint m1
box values 31.290um 95.730um 31.550um 96.050um
paint m1
box values 24.870um 87.570um 25.100um 89.150um
paint m1
box values 24.855um 87.570um 25.115um 87.890um
paint m1
box values 29.160um 87.110um 29.390um 89.150um
paint m1
box values 29.145um 87.110um 29.405um 87.430um
paint m1
box values 33.450um 87.570um 33.680um 89.150um
paint m1
box values 33.435um 87.570um 33.695um 87.890um
paint m1
box values 36.830um 94.385um 37.090um 96.050um
paint m1
box values 36.830um 95.730um 37.090um 96.050um
paint m1
box values 41.120um 94.385um 41.380um 96.050um
paint m1
box values 41.120um 95.730um 41.380um 96.050um
paint m1
box values 34.700um 88.030um 34.930um 89.150um
paint m1
box values 34.685um 88.030um 34.945um 88.350um
paint m1
box values 38.990um 87.110um 39.220um 89.150um
paint m1
box values 38.975um 87.110um 39.235um 87.430um
paint m1
box values 43.280um 88.030um 43.510um 89.150um
paint m1
box values 43.265um 88.030um 43.525um 88.350um
paint m1
box values 46.660um 94.385um 46.920um 96.050um
paint m1
box values 46.660um 95.730um 46.920um 96.050um
paint m1
box values 50.950um 94.385um 51.210um 96.050um
paint m1
box values 50.950um 95.730um 51.210um 96.050um
paint m1
box values 44.530um 87.570um 44.760um 89.150um
paint m1
box values 44.515um 87.570um 44.775um 87.890um
paint m1
box values 48.820um 87.110um 49.050um 89.150um
paint m1
box values 48.805um 87.110um 49.065um 87.430um
paint m1
box values 53.110um 87.570um 53.340um 89.150um
paint m1
box values 53.095um 87.570um 53.355um 87.890um
paint m1
box values 56.490um 94.385um 56.750um 96.510um
paint m1
box values 56.490um 96.190um 56.750um 96.510um
paint m1
box values 54.360um 87.110um 54.590um 89.150um
paint m1
box values 54.345um 87.110um 54.605um 87.430um
paint m1
box values 58.650um 87.110um 58.880um 89.150um
paint m1
box values 58.635um 87.110um 58.895um 87.430um
paint m1
box values 63.920um 84.295um 64.180um 96.970um
paint m1
box values 63.920um 96.650um 64.180um 96.970um
paint m1
box values 64.330um 77.230um 64.560um 80.060um
paint m1
box values 64.315um 77.230um 64.575um 77.550um
paint m1
box values 63.540um 77.690um 63.770um 80.060um
paint m1
box values 63.525um 77.690um 63.785um 78.010um
paint m1
box values 10.750um 107.130um 11.010um 108.450um
paint m1
box values 10.750um 108.130um 11.010um 108.450um
paint m1
box values 8.620um 97.450um 8.850um 101.940um
paint m1
box values 8.605um 97.450um 8.865um 97.770um
paint m1
box values 12.910um 97.450um 13.140um 101.940um
paint m1
box values 12.895um 97.450um 13.155um 97.770um
paint m1
box values 15.930um 107.130um 16.190um 107.990um
paint m1
box values 15.930um 107.670um 16.190um 107.990um
paint m1
box values 13.800um 98.370um 14.030um 101.940um
paint m1
box values 13.785um 98.370um 14.045um 98.690um
paint m1
box values 18.090um 97.910um 18.320um 101.940um
paint m1
box values 18.075um 97.910um 18.335um 98.230um
paint m1
box values 21.110um 107.130um 21.370um 107.990um
paint m1
box values 21.110um 107.670um 21.370um 107.990um
paint m1
box values 18.980um 99.290um 19.210um 101.940um
paint m1
box values 18.965um 99.290um 19.225um 99.610um
paint m1
box values 23.270um 99.750um 23.500um 101.940um
paint m1
box values 23.255um 99.750um 23.515um 100.070um
paint m1
box values 26.290um 107.130um 26.550um 107.990um
paint m1
box values 26.290um 107.670um 26.550um 107.990um
paint m1
box values 24.160um 100.210um 24.390um 101.940um
paint m1
box values 24.145um 100.210um 24.405um 100.530um
paint m1
box values 28.450um 98.830um 28.680um 101.940um
paint m1
box values 28.435um 98.830um 28.695um 99.150um
paint m1
box values 31.470um 107.130um 31.730um 107.990um
paint m1
box values 31.470um 107.670um 31.730um 107.990um
paint m1
box values 29.340um 98.370um 29.570um 101.940um
paint m1
box values 29.325um 98.370um 29.585um 98.690um
paint m1
box values 33.630um 97.910um 33.860um 101.940um
paint m1
box values 33.615um 97.910um 33.875um 98.230um
paint m1
box values 36.650um 107.130um 36.910um 107.990um
paint m1
box values 36.650um 107.670um 36.910um 107.990um
paint m1
box values 34.520um 98.370um 34.750um 101.940um
paint m1
box values 34.505um 98.370um 34.765um 98.690um
paint m1
box values 38.810um 97.910um 39.040um 101.940um
paint m1
box values 38.795um 97.910um 39.055um 98.230um
paint m1
box values 41.830um 107.130um 42.090um 107.990um
paint m1
box values 41.830um 107.670um 42.090um 107.990um
paint m1
box values 39.700um 99.290um 39.930um 101.940um
paint m1
box values 39.685um 99.290um 39.945um 99.610um
paint m1
box values 43.990um 99.750um 44.220um 101.940um
paint m1
box values 43.975um 99.750um 44.235um 100.070um
paint m1
box values 47.010um 107.130um 47.270um 107.990um
paint m1
box values 47.010um 107.670um 47.270um 107.990um
paint m1
box values 44.880um 100.210um 45.110um 101.940um
paint m1
box values 44.865um 100.210um 45.125um 100.530um
paint m1
box values 49.170um 98.830um 49.400um 101.940um
paint m1
box values 49.155um 98.830um 49.415um 99.150um
paint m1
box values 52.190um 107.130um 52.450um 107.990um
paint m1
box values 52.190um 107.670um 52.450um 107.990um
paint m1
box values 50.060um 98.370um 50.290um 101.940um
paint m1
box values 50.045um 98.370um 50.305um 98.690um
paint m1
box values 54.350um 97.910um 54.580um 101.940um
paint m1
box values 54.335um 97.910um 54.595um 98.230um
paint m1
box values 57.370um 107.130um 57.630um 108.450um
paint m1
box values 57.370um 108.130um 57.630um 108.450um
paint m1
box values 55.240um 97.450um 55.470um 101.940um
paint m1
box values 55.225um 97.450um 55.485um 97.770um
paint m1
box values 59.530um 97.450um 59.760um 101.940um
paint m1
box values 59.515um 97.450um 59.775um 97.770um
paint m1
box values 10.750um 117.820um 11.010um 119.930um
paint m1
box values 10.750um 119.610um 11.010um 119.930um
paint m1
box values 8.620um 108.930um 8.850um 112.630um
paint m1
box values 8.605um 108.930um 8.865um 109.250um
paint m1
box values 12.910um 108.930um 13.140um 112.630um
paint m1
box values 12.895um 108.930um 13.155um 109.250um
paint m1
box values 15.930um 117.820um 16.190um 119.470um
paint m1
box values 15.930um 119.150um 16.190um 119.470um
paint m1
box values 13.800um 109.850um 14.030um 112.630um
paint m1
box values 13.785um 109.850um 14.045um 110.170um
paint m1
box values 18.090um 109.390um 18.320um 112.630um
paint m1
box values 18.075um 109.390um 18.335um 109.710um
paint m1
box values 21.110um 117.820um 21.370um 119.470um
paint m1
box values 21.110um 119.150um 21.370um 119.470um
paint m1
box values 18.980um 110.770um 19.210um 112.630um
paint m1
box values 18.965um 110.770um 19.225um 111.090um
paint m1
box values 23.270um 111.230um 23.500um 112.630um
paint m1
box values 23.255um 111.230um 23.515um 111.550um
paint m1
box values 26.290um 117.820um 26.550um 119.470um
paint m1
box values 26.290um 119.150um 26.550um 119.470um
paint m1
box values 24.160um 111.690um 24.390um 112.630um
paint m1
box values 24.145um 111.690um 24.405um 112.010um
paint m1
box values 28.450um 110.310um 28.680um 112.630um
paint m1
box values 28.435um 110.310um 28.695um 110.630um
paint m1
box values 31.470um 117.820um 31.730um 119.470um
paint m1
box values 31.470um 119.150um 31.730um 119.470um
paint m1
box values 29.340um 109.850um 29.570um 112.630um
paint m1
box values 29.325um 109.850um 29.585um 110.170um
paint m1
box values 33.630um 109.390um 33.860um 112.630um
paint m1
box values 33.615um 109.390um 33.875um 109.710um
paint m1
box values 36.650um 117.820um 36.910um 119.470um
paint m1
box values 36.650um 119.150um 36.910um 119.470um
paint m1
box values 34.520um 109.850um 34.750um 112.630um
paint m1
box values 34.505um 109.850um 34.765um 110.170um
paint m1
box values 38.810um 109.390um 39.040um 112.630um
paint m1
box values 38.795um 109.390um 39.055um 109.710um
paint m1
box values 41.830um 117.820um 42.090um 119.470um
paint m1
box values 41.830um 119.150um 42.090um 119.470um
paint m1
box values 39.700um 110.770um 39.930um 112.630um
paint m1
box values 39.685um 110.770um 39.945um 111.090um
paint m1
box values 43.990um 111.230um 44.220um 112.630um
paint m1
box values 43.975um 111.230um 44.235um 111.550um
paint m1
box values 47.010um 117.820um 47.270um 119.470um
paint m1
box values 47.010um 119.150um 47.270um 119.470um
paint m1
box values 44.880um 111.690um 45.110um 112.630um
paint m1
box values 44.865um 111.690um 45.125um 112.010um
paint m1
box values 49.170um 110.310um 49.400um 112.630um
paint m1
box values 49.155um 110.310um 49.415um 110.630um
paint m1
box values 52.190um 117.820um 52.450um 119.470um
paint m1
box values 52.190um 119.150um 52.450um 119.470um
paint m1
box values 50.060um 109.850um 50.290um 112.630um
paint m1
box values 50.045um 109.850um 50.305um 110.170um
paint m1
box values 54.350um 109.390um 54.580um 112.630um
paint m1
box values 54.335um 109.390um 54.595um 109.710um
paint m1
box values 57.370um 117.820um 57.630um 119.930um
paint m1
box values 57.370um 119.610um 57.630um 119.930um
paint m1
box values 55.240um 108.930um 55.470um 112.630um
paint m1
box values 55.225um 108.930um 55.485um 109.250um
paint m1
box values 59.530um 108.930um 59.760um 112.630um
paint m1
box values 59.515um 108.930um 59.775um 109.250um
paint m1
box values 7.930um 120.410um 8.190um 123.420um
paint m1
box values 7.930um 120.410um 8.190um 120.730um
paint m1
box values 7.930um 146.840um 8.190um 151.230um
paint m1
box values 7.930um 150.910um 8.190um 151.230um
paint m1
box values 9.940um 120.870um 10.200um 123.420um
paint m1
box values 9.940um 120.870um 10.200um 121.190um
paint m1
box values 9.940um 146.840um 10.200um 150.770um
paint m1
box values 9.940um 150.450um 10.200um 150.770um
paint m1
box values 11.950um 121.330um 12.210um 123.420um
paint m1
box values 11.950um 121.330um 12.210um 121.650um
paint m1
box values 11.950um 146.840um 12.210um 150.310um
paint m1
box values 11.950um 149.990um 12.210um 150.310um
paint m1
box values 13.960um 121.790um 14.220um 123.420um
paint m1
box values 13.960um 121.790um 14.220um 122.110um
paint m1
box values 13.960um 146.840um 14.220um 149.850um
paint m1
box values 13.960um 149.530um 14.220um 149.850um
paint m1
box values 15.970um 120.870um 16.230um 123.420um
paint m1
box values 15.970um 120.870um 16.230um 121.190um
paint m1
box values 15.970um 146.840um 16.230um 149.390um
paint m1
box values 15.970um 149.070um 16.230um 149.390um
paint m1
box values 17.980um 121.330um 18.240um 123.420um
paint m1
box values 17.980um 121.330um 18.240um 121.650um
paint m1
box values 17.980um 146.840um 18.240um 148.930um
paint m1
box values 17.980um 148.610um 18.240um 148.930um
paint m1
box values 19.990um 120.870um 20.250um 123.420um
paint m1
box values 19.990um 120.870um 20.250um 121.190um
paint m1
box values 19.990um 146.840um 20.250um 149.390um
paint m1
box values 19.990um 149.070um 20.250um 149.390um
paint m1
box values 22.000um 121.330um 22.260um 123.420um
paint m1
box values 22.000um 121.330um 22.260um 121.650um
paint m1
box values 22.000um 146.840um 22.260um 148.930um
paint m1
box values 22.000um 148.610um 22.260um 148.930um
paint m1
box values 24.010um 120.870um 24.270um 123.420um
paint m1
box values 24.010um 120.870um 24.270um 121.190um
paint m1
box values 24.010um 146.840um 24.270um 149.390um
paint m1
box values 24.010um 149.070um 24.270um 149.390um
paint m1
box values 26.020um 121.330um 26.280um 123.420um
paint m1
box values 26.020um 121.330um 26.280um 121.650um
paint m1
box values 26.020um 146.840um 26.280um 148.930um
paint m1
box values 26.020um 148.610um 26.280um 148.930um
paint m1
box values 28.030um 121.790um 28.290um 123.420um
paint m1
box values 28.030um 121.790um 28.290um 122.110um
paint m1
box values 28.030um 146.840um 28.290um 148.470um
paint m1
box values 28.030um 148.150um 28.290um 148.470um
paint m1
box values 30.040um 121.330um 30.300um 123.420um
paint m1
box values 30.040um 121.330um 30.300um 121.650um
paint m1
box values 30.040um 146.840um 30.300um 149.390um
paint m1
box values 30.040um 149.070um 30.300um 149.390um
paint m1
box values 32.050um 121.790um 32.310um 123.420um
paint m1
box values 32.050um 121.790um 32.310um 122.110um
paint m1
box values 32.050um 146.840um 32.310um 148.930um
paint m1
box values 32.050um 148.610um 32.310um 148.930um
paint m1
box values 34.060um 120.870um 34.320um 123.420um
paint m1
box values 34.060um 120.870um 34.320um 121.190um
paint m1
box values 34.060um 146.840um 34.320um 148.470um
paint m1
box values 34.060um 148.150um 34.320um 148.470um
paint m1
box values 36.070um 121.790um 36.330um 123.420um
paint m1
box values 36.070um 121.790um 36.330um 122.110um
paint m1
box values 36.070um 146.840um 36.330um 150.310um
paint m1
box values 36.070um 149.990um 36.330um 150.310um
paint m1
box values 38.080um 121.330um 38.340um 123.420um
paint m1
box values 38.080um 121.330um 38.340um 121.650um
paint m1
box values 38.080um 146.840um 38.340um 150.770um
paint m1
box values 38.080um 150.450um 38.340um 150.770um
paint m1
box values 40.090um 120.870um 40.350um 123.420um
paint m1
box values 40.090um 120.870um 40.350um 121.190um
paint m1
box values 40.090um 146.840um 40.350um 149.850um
paint m1
box values 40.090um 149.530um 40.350um 149.850um
paint m1
box values 42.100um 121.330um 42.360um 123.420um
paint m1
box values 42.100um 121.330um 42.360um 121.650um
paint m1
box values 42.100um 146.840um 42.360um 150.310um
paint m1
box values 42.100um 149.990um 42.360um 150.310um
paint m1
box values 44.110um 120.870um 44.370um 123.420um
paint m1
box values 44.110um 120.870um 44.370um 121.190um
paint m1
box values 44.110um 146.840um 44.370um 150.770um
paint m1
box values 44.110um 150.450um 44.370um 150.770um
paint m1
box values 46.120um 121.330um 46.380um 123.420um
paint m1
box values 46.120um 121.330um 46.380um 121.650um
paint m1
box values 46.120um 146.840um 46.380um 150.310um
paint m1
box values 46.120um 149.990um 46.380um 150.310um
paint m1
box values 48.130um 120.870um 48.390um 123.420um
paint m1
box values 48.130um 120.870um 48.390um 121.190um
paint m1
box values 48.130um 146.840um 48.390um 150.770um
paint m1
box values 48.130um 150.450um 48.390um 150.770um
paint m1
box values 50.140um 121.330um 50.400um 123.420um
paint m1
box values 50.140um 121.330um 50.400um 121.650um
paint m1
box values 50.140um 146.840um 50.400um 150.310um
paint m1
box values 50.140um 149.990um 50.400um 150.310um
paint m1
box values 52.150um 120.870um 52.410um 123.420um
paint m1
box values 52.150um 120.870um 52.410um 121.190um
paint m1
box values 52.150um 146.840um 52.410um 150.770um
paint m1
box values 52.150um 150.450um 52.410um 150.770um
paint m1
box values 54.160um 120.410um 54.420um 123.420um
paint m1
box values 54.160um 120.410um 54.420um 120.730um
paint m1
box values 54.160um 146.840um 54.420um 149.850um
paint m1
box values 54.160um 149.530um 54.420um 149.850um
paint m1
box values 56.170um 120.410um 56.430um 123.420um
paint m1
box values 56.170um 120.410um 56.430um 120.730um
paint m1
box values 56.170um 146.840um 56.430um 150.310um
paint m1
box values 56.170um 149.990um 56.430um 150.310um
paint m1
box values 58.180um 120.410um 58.440um 123.420um
paint m1
box values 58.180um 120.410um 58.440um 120.730um
paint m1
box values 58.180um 146.840um 58.440um 150.770um
paint m1
box values 58.180um 150.450um 58.440um 150.770um
paint m1
box values 60.190um 120.410um 60.450um 123.420um
paint m1
box values 60.190um 120.410um 60.450um 120.730um
paint m1
box values 60.190um 146.840um 60.450um 151.230um
paint m1
box values 60.190um 150.910um 60.450um 151.230um
paint m1
box values 20.700um 3.340um 20.930um 5.070um
paint m1
box values 20.685um 3.340um 20.945um 3.660um
paint m1
box values 26.260um 3.340um 26.490um 5.070um
paint m1
box values 26.245um 3.340um 26.505um 3.660um
paint m1
box values 28.880um 2.880um 29.110um 5.070um
paint m1
box values 28.865um 2.880um 29.125um 3.200um
paint m1
box values 32.930um 2.880um 33.160um 5.070um
paint m1
box values 32.915um 2.880um 33.175um 3.200um
paint m1
box values 35.220um 2.880um 35.450um 5.070um
paint m1
box values 35.205um 2.880um 35.465um 3.200um
paint m1
box values 39.270um 2.880um 39.500um 5.070um
paint m1
box values 39.255um 2.880um 39.515um 3.200um
paint m1
box values 41.890um 3.340um 42.120um 5.070um
paint m1
box values 41.875um 3.340um 42.135um 3.660um
paint m1
box values 47.450um 3.340um 47.680um 5.070um
paint m1
box values 47.435um 3.340um 47.695um 3.660um
paint m1
box values 11.460um 13.730um 11.690um 15.460um
paint m1
box values 11.445um 13.730um 11.705um 14.050um
paint m1
box values 23.180um 13.730um 23.410um 15.460um
paint m1
box values 23.165um 13.730um 23.425um 14.050um
paint m1
box values 25.800um 13.270um 26.030um 15.460um
paint m1
box values 25.785um 13.270um 26.045um 13.590um
paint m1
box values 32.930um 13.270um 33.160um 15.460um
paint m1
box values 32.915um 13.270um 33.175um 13.590um
paint m1
box values 35.220um 13.270um 35.450um 15.460um
paint m1
box values 35.205um 13.270um 35.465um 13.590um
paint m1
box values 42.350um 13.270um 42.580um 15.460um
paint m1
box values 42.335um 13.270um 42.595um 13.590um
paint m1
box values 44.970um 13.730um 45.200um 15.460um
paint m1
box values 44.955um 13.730um 45.215um 14.050um
paint m1
box values 56.690um 13.730um 56.920um 15.460um
paint m1
box values 56.675um 13.730um 56.935um 14.050um
paint m1
box values 16.980um 25.650um 17.210um 27.380um
paint m1
box values 16.965um 25.650um 17.225um 25.970um
paint m1
box values 24.580um 25.650um 24.810um 27.380um
paint m1
box values 24.565um 25.650um 24.825um 25.970um
paint m1
box values 27.200um 25.190um 27.430um 27.380um
paint m1
box values 27.185um 25.190um 27.445um 25.510um
paint m1
box values 32.930um 25.190um 33.160um 27.380um
paint m1
box values 32.915um 25.190um 33.175um 25.510um
paint m1
box values 35.220um 25.190um 35.450um 27.380um
paint m1
box values 35.205um 25.190um 35.465um 25.510um
paint m1
box values 40.950um 25.190um 41.180um 27.380um
paint m1
box values 40.935um 25.190um 41.195um 25.510um
paint m1
box values 43.570um 25.650um 43.800um 27.380um
paint m1
box values 43.555um 25.650um 43.815um 25.970um
paint m1
box values 51.170um 25.650um 51.400um 27.380um
paint m1
box values 51.155um 25.650um 51.415um 25.970um
paint m1
box values 23.530um 35.780um 23.760um 37.970um
paint m1
box values 23.515um 35.780um 23.775um 36.100um
paint m1
box values 26.400um 35.780um 26.630um 37.970um
paint m1
box values 26.385um 35.780um 26.645um 36.100um
paint m1
box values 28.690um 35.780um 28.920um 37.970um
paint m1
box values 28.675um 35.780um 28.935um 36.100um
paint m1
box values 39.460um 35.780um 39.690um 37.970um
paint m1
box values 39.445um 35.780um 39.705um 36.100um
paint m1
box values 41.750um 35.780um 41.980um 37.970um
paint m1
box values 41.735um 35.780um 41.995um 36.100um
paint m1
box values 44.620um 35.780um 44.850um 37.970um
paint m1
box values 44.605um 35.780um 44.865um 36.100um
paint m1
box values 21.430um 43.220um 21.660um 45.410um
paint m1
box values 21.415um 43.220um 21.675um 43.540um
paint m1
box values 24.660um 43.220um 24.890um 45.410um
paint m1
box values 24.645um 43.220um 24.905um 43.540um
paint m1
box values 27.610um 43.220um 27.840um 45.410um
paint m1
box values 27.595um 43.220um 27.855um 43.540um
paint m1
box values 40.540um 43.220um 40.770um 45.410um
paint m1
box values 40.525um 43.220um 40.785um 43.540um
paint m1
box values 43.490um 43.220um 43.720um 45.410um
paint m1
box values 43.475um 43.220um 43.735um 43.540um
paint m1
box values 46.720um 43.220um 46.950um 45.410um
paint m1
box values 46.705um 43.220um 46.965um 43.540um
paint m1
box values 8.350um 52.070um 8.580um 55.640um
paint m1
box values 8.335um 52.070um 8.595um 52.390um
paint m1
box values 16.400um 52.070um 16.630um 55.640um
paint m1
box values 16.385um 52.070um 16.645um 52.390um
paint m1
box values 18.690um 52.070um 18.920um 55.640um
paint m1
box values 18.675um 52.070um 18.935um 52.390um
paint m1
box values 50.460um 52.070um 50.690um 55.640um
paint m1
box values 50.445um 52.070um 50.705um 52.390um
paint m1
box values 52.750um 52.070um 52.980um 55.640um
paint m1
box values 52.735um 52.070um 52.995um 52.390um
paint m1
box values 59.800um 52.070um 60.030um 55.640um
paint m1
box values 59.785um 52.070um 60.045um 52.390um
paint m1
box values 20.570um 66.180um 20.800um 68.830um
paint m1
box values 20.555um 66.180um 20.815um 66.500um
paint m1
box values 47.580um 66.180um 47.810um 68.830um
paint m1
box values 47.565um 66.180um 47.825um 66.500um
paint m1
box values 2.850um 76.770um 3.080um 78.960um
paint m1
box values 2.835um 76.770um 3.095um 77.090um
paint m1
box values 5.580um 76.770um 5.810um 78.960um
paint m1
box values 5.565um 76.770um 5.825um 77.090um
paint m1
box values 8.530um 76.770um 8.760um 78.960um
paint m1
box values 8.515um 76.770um 8.775um 77.090um
paint m1
box values 59.620um 76.770um 59.850um 78.960um
paint m1
box values 59.605um 76.770um 59.865um 77.090um
paint m1
box values 62.570um 76.770um 62.800um 78.960um
paint m1
box values 62.555um 76.770um 62.815um 77.090um
paint m1
box values 65.300um 76.770um 65.530um 78.960um
paint m1
box values 65.285um 76.770um 65.545um 77.090um
paint m1
box values 7.830um 97.450um 8.060um 101.020um
paint m1
box values 7.815um 97.450um 8.075um 97.770um
paint m1
box values 60.320um 97.450um 60.550um 101.020um
paint m1
box values 60.305um 97.450um 60.565um 97.770um
paint m1
box values 6.595um 120.410um 6.825um 122.600um
paint m1
box values 6.580um 120.410um 6.840um 120.730um
paint m1
box values 61.555um 120.410um 61.785um 122.600um
paint m1
box values 61.540um 120.410um 61.800um 120.730um
paint m1
box values 38.435um 3.810um 47.975um 4.110um
paint m2
box values 20.405um 3.810um 29.945um 4.110um
paint m2
box values 36.755um 4.270um 45.575um 4.570um
paint m2
box values 22.805um 4.270um 31.625um 4.570um
paint m2
box values 4.405um 3.350um 63.975um 3.650um
paint m2
box values 3.605um 2.890um 64.775um 3.190um
paint m2
box values 36.360um 12.480um 55.175um 12.780um
paint m2
box values 13.205um 12.480um 32.020um 12.780um
paint m2
box values 38.040um 12.020um 46.360um 12.320um
paint m2
box values 22.020um 12.020um 30.340um 12.320um
paint m2
box values 41.515um 14.660um 47.005um 14.960um
paint m2
box values 21.375um 14.660um 26.865um 14.960um
paint m2
box values 37.255um 14.200um 41.045um 14.500um
paint m2
box values 27.335um 14.200um 31.125um 14.500um
paint m2
box values 45.895um 14.200um 55.995um 14.500um
paint m2
box values 12.385um 14.200um 22.485um 14.500um
paint m2
box values 4.405um 13.740um 63.975um 14.040um
paint m2
box values 3.605um 13.280um 64.775um 13.580um
paint m2
box values 6.805um 23.940um 61.575um 24.240um
paint m2
box values 6.005um 24.400um 62.375um 24.700um
paint m2
box values 41.120um 23.480um 46.610um 23.780um
paint m2
box values 21.770um 23.480um 27.260um 23.780um
paint m2
box values 38.005um 26.120um 49.685um 26.420um
paint m2
box values 18.695um 26.120um 30.375um 26.420um
paint m2
box values 36.755um 26.580um 37.965um 26.880um
paint m2
box values 30.415um 26.580um 31.625um 26.880um
paint m2
box values 4.405um 25.660um 63.975um 25.960um
paint m2
box values 3.605um 25.200um 64.775um 25.500um
paint m2
box values 38.435um 26.580um 47.645um 26.880um
paint m2
box values 20.735um 26.580um 29.945um 26.880um
paint m2
box values 38.040um 34.990um 50.080um 35.290um
paint m2
box values 18.300um 34.990um 30.340um 35.290um
paint m2
box values 23.170um 34.530um 43.175um 34.830um
paint m2
box values 25.205um 34.070um 45.210um 34.370um
paint m2
box values 38.005um 37.170um 42.815um 37.470um
paint m2
box values 25.565um 37.170um 30.375um 37.470um
paint m2
box values 3.605um 35.790um 64.775um 36.090um
paint m2
box values 32.795um 36.250um 44.105um 36.550um
paint m2
box values 24.275um 36.710um 37.265um 37.010um
paint m2
box values 33.190um 41.510um 38.375um 41.810um
paint m2
box values 30.005um 41.050um 36.870um 41.350um
paint m2
box values 4.405um 41.970um 63.975um 42.270um
paint m2
box values 3.605um 42.430um 64.775um 42.730um
paint m2
box values 38.005um 44.610um 44.735um 44.910um
paint m2
box values 23.645um 44.610um 30.375um 44.910um
paint m2
box values 4.405um 43.230um 63.975um 43.530um
paint m2
box values 32.615um 43.690um 46.025um 43.990um
paint m2
box values 22.355um 44.150um 37.805um 44.450um
paint m2
box values 33.010um 50.360um 38.375um 50.660um
paint m2
box values 30.005um 49.900um 37.410um 50.200um
paint m2
box values 4.405um 50.820um 63.975um 51.120um
paint m2
box values 3.605um 51.280um 64.775um 51.580um
paint m2
box values 5.205um 52.540um 63.175um 52.840um
paint m2
box values 38.005um 54.840um 39.585um 55.140um
paint m2
box values 29.795um 54.840um 30.375um 55.140um
paint m2
box values 42.005um 54.840um 53.815um 55.140um
paint m2
box values 9.095um 53.920um 59.285um 54.220um
paint m2
box values 6.805um 53.460um 61.575um 53.760um
paint m2
box values 6.005um 53.000um 62.375um 53.300um
paint m2
box values 39.605um 54.380um 56.995um 54.680um
paint m2
box values 3.605um 52.080um 64.775um 52.380um
paint m2
box values 5.205um 64.470um 63.175um 64.770um
paint m2
box values 33.205um 63.090um 54.960um 63.390um
paint m2
box values 35.605um 63.550um 58.140um 63.850um
paint m2
box values 6.805um 64.010um 61.575um 64.310um
paint m2
box values 3.605um 64.930um 64.775um 65.230um
paint m2
box values 36.735um 68.030um 42.375um 68.330um
paint m2
box values 26.575um 67.570um 33.575um 67.870um
paint m2
box values 29.115um 68.030um 35.975um 68.330um
paint m2
box values 6.805um 67.110um 61.575um 67.410um
paint m2
box values 6.005um 66.650um 62.375um 66.950um
paint m2
box values 4.405um 66.190um 63.975um 66.490um
paint m2
box values 39.605um 67.570um 42.595um 67.870um
paint m2
box values 3.605um 65.730um 64.775um 66.030um
paint m2
box values 38.880um 75.520um 44.740um 75.820um
paint m2
box values 34.805um 75.520um 35.175um 75.820um
paint m2
box values 6.005um 75.980um 62.375um 76.280um
paint m2
box values 30.805um 75.520um 32.620um 75.820um
paint m2
box values 4.565um 77.700um 63.815um 78.000um
paint m2
box values 3.775um 77.240um 27.975um 77.540um
paint m2
box values 38.005um 77.240um 64.605um 77.540um
paint m2
box values 2.805um 76.780um 65.575um 77.080um
paint m2
box values 24.825um 78.160um 53.385um 78.460um
paint m2
box values 11.600um 86.320um 56.780um 86.620um
paint m2
box values 17.140um 85.860um 51.240um 86.160um
paint m2
box values 24.825um 87.580um 53.385um 87.880um
paint m2
box values 9.455um 87.120um 58.925um 87.420um
paint m2
box values 14.995um 88.040um 43.555um 88.340um
paint m2
box values 47.605um 96.660um 64.210um 96.960um
paint m2
box values 4.170um 96.660um 20.775um 96.960um
paint m2
box values 4.405um 96.200um 63.975um 96.500um
paint m2
box values 17.140um 95.740um 51.240um 96.040um
paint m2
box values 28.405um 98.840um 49.445um 99.140um
paint m2
box values 23.225um 99.760um 44.265um 100.060um
paint m2
box values 18.045um 97.920um 54.625um 98.220um
paint m2
box values 24.115um 100.220um 45.155um 100.520um
paint m2
box values 18.935um 99.300um 39.975um 99.600um
paint m2
box values 13.755um 98.380um 50.335um 98.680um
paint m2
box values 3.605um 97.460um 64.775um 97.760um
paint m2
box values 15.900um 107.680um 52.480um 107.980um
paint m2
box values 10.720um 108.140um 57.660um 108.440um
paint m2
box values 23.225um 111.240um 44.265um 111.540um
paint m2
box values 28.405um 110.320um 49.445um 110.620um
paint m2
box values 18.045um 109.400um 54.625um 109.700um
paint m2
box values 18.935um 110.780um 39.975um 111.080um
paint m2
box values 24.115um 111.700um 45.155um 112.000um
paint m2
box values 13.755um 109.860um 50.335um 110.160um
paint m2
box values 8.575um 108.940um 59.805um 109.240um
paint m2
box values 15.900um 119.160um 52.480um 119.460um
paint m2
box values 3.605um 119.620um 64.775um 119.920um
paint m2
box values 11.920um 121.340um 18.270um 121.640um
paint m2
box values 21.970um 121.340um 26.310um 121.640um
paint m2
box values 32.020um 121.800um 36.360um 122.100um
paint m2
box values 42.070um 121.340um 46.410um 121.640um
paint m2
box values 50.110um 121.340um 53.575um 121.640um
paint m2
box values 9.910um 120.880um 16.260um 121.180um
paint m2
box values 19.960um 120.880um 24.300um 121.180um
paint m2
box values 30.010um 121.340um 38.370um 121.640um
paint m2
box values 44.080um 120.880um 48.420um 121.180um
paint m2
box values 52.120um 120.880um 55.175um 121.180um
paint m2
box values 13.930um 121.800um 28.320um 122.100um
paint m2
box values 34.030um 120.880um 40.380um 121.180um
paint m2
box values 3.605um 120.420um 64.775um 120.720um
paint m2
box values 11.920um 150.000um 30.375um 150.300um
paint m2
box values 17.950um 148.620um 22.290um 148.920um
paint m2
box values 25.990um 148.620um 32.340um 148.920um
paint m2
box values 36.040um 150.000um 42.390um 150.300um
paint m2
box values 46.090um 150.000um 50.430um 150.300um
paint m2
box values 53.205um 150.000um 56.460um 150.300um
paint m2
box values 9.910um 150.460um 29.575um 150.760um
paint m2
box values 15.940um 149.080um 20.280um 149.380um
paint m2
box values 23.980um 149.080um 30.330um 149.380um
paint m2
box values 38.050um 150.460um 44.400um 150.760um
paint m2
box values 48.100um 150.460um 52.440um 150.760um
paint m2
box values 54.805um 150.460um 58.470um 150.760um
paint m2
box values 13.930um 149.540um 35.175um 149.840um
paint m2
box values 28.000um 148.160um 34.350um 148.460um
paint m2
box values 40.060um 149.540um 54.450um 149.840um
paint m2
box values 3.605um 150.920um 64.775um 151.220um
paint m2
box values 33.990um 97.410um 34.390um 109.290um
paint m3
box values 3.590um 0.000um 3.990um 151.270um
paint m3
box values 64.390um 0.000um 64.790um 151.270um
paint m3
box values 33.990um 76.730um 34.390um 87.470um
paint m3
box values 4.390um 0.000um 4.790um 96.550um
paint m3
box values 63.590um 0.000um 63.990um 96.550um
paint m3
box values 5.190um 0.000um 5.590um 64.820um
paint m3
box values 62.790um 0.000um 63.190um 64.820um
paint m3
box values 5.990um 24.350um 6.390um 76.330um
paint m3
box values 61.990um 24.350um 62.390um 76.330um
paint m3
box values 6.790um 23.890um 7.190um 67.460um
paint m3
box values 61.190um 23.890um 61.590um 67.460um
paint m3
box values 29.990um 0.000um 30.390um 55.190um
paint m3
box values 37.990um 0.000um 38.390um 55.190um
paint m3
box values 40.390um 34.940um 40.790um 44.040um
paint m3
box values 27.590um 34.940um 27.990um 44.500um
paint m3
box values 42.790um 23.430um 43.190um 34.880um
paint m3
box values 25.190um 23.430um 25.590um 34.420um
paint m3
box values 42.790um 12.430um 43.190um 15.010um
paint m3
box values 25.190um 12.430um 25.590um 15.010um
paint m3
box values 45.190um 4.220um 45.590um 12.370um
paint m3
box values 22.790um 4.220um 23.190um 12.370um
paint m3
box values 47.590um 0.000um 47.990um 97.010um
paint m3
box values 20.390um 0.000um 20.790um 97.010um
paint m3
box values 38.790um 77.650um 39.190um 87.930um
paint m3
box values 36.390um 97.870um 36.790um 109.750um
paint m3
box values 34.790um 75.470um 35.190um 149.890um
paint m3
box values 31.590um 98.330um 31.990um 110.210um
paint m3
box values 33.190um 78.110um 33.590um 88.390um
paint m3
box values 32.390um 78.110um 32.790um 98.730um
paint m3
box values 33.190um 63.040um 33.590um 67.920um
paint m3
box values 35.590um 63.500um 35.990um 68.380um
paint m3
box values 30.790um 75.470um 31.190um 154.110um
paint m3
box values 33.190um 107.630um 33.590um 119.510um
paint m3
box values 39.590um 54.330um 39.990um 119.510um
paint m3
box values 35.590um 98.790um 35.990um 111.590um
paint m3
box values 29.990um 98.790um 30.390um 150.350um
paint m3
box values 38.790um 99.710um 39.190um 110.670um
paint m3
box values 29.190um 99.710um 29.590um 150.810um
paint m3
box values 37.190um 99.250um 37.590um 112.050um
paint m3
box values 37.990um 77.190um 38.390um 154.110um
paint m3
box values 28.390um 100.170um 28.790um 111.130um
paint m3
box values 27.590um 77.190um 27.990um 154.110um
paint m3
box values 41.990um 54.790um 42.390um 75.870um
paint m3
box values 53.190um 121.290um 53.590um 150.350um
paint m3
box values 54.790um 120.830um 55.190um 150.810um
paint m3
box values 21.270um 5.030um 25.920um 5.200um
paint mvnsc
box values 21.270um 11.130um 25.920um 11.300um
paint mvnsc
box values 20.730um 5.570um 20.900um 10.760um
paint mvnsc
box values 26.290um 5.570um 26.460um 10.760um
paint mvnsc
box values 20.730um 5.030um 20.900um 5.200um
paint mcon
box values 26.290um 5.030um 26.460um 5.200um
paint mcon
box values 29.450um 5.030um 32.590um 5.200um
paint mvpsc
box values 29.450um 10.890um 32.590um 11.060um
paint mvpsc
box values 28.910um 5.570um 29.080um 10.520um
paint mvpsc
box values 32.960um 5.570um 33.130um 10.520um
paint mvpsc
box values 28.910um 5.030um 29.080um 5.200um
paint mcon
box values 32.960um 5.030um 33.130um 5.200um
paint mcon
box values 35.790um 5.030um 38.930um 5.200um
paint mvpsc
box values 35.790um 10.890um 38.930um 11.060um
paint mvpsc
box values 35.250um 5.570um 35.420um 10.520um
paint mvpsc
box values 39.300um 5.570um 39.470um 10.520um
paint mvpsc
box values 35.250um 5.030um 35.420um 5.200um
paint mcon
box values 39.300um 5.030um 39.470um 5.200um
paint mcon
box values 42.460um 5.030um 47.110um 5.200um
paint mvnsc
box values 42.460um 11.130um 47.110um 11.300um
paint mvnsc
box values 41.920um 5.570um 42.090um 10.760um
paint mvnsc
box values 47.480um 5.570um 47.650um 10.760um
paint mvnsc
box values 41.920um 5.030um 42.090um 5.200um
paint mcon
box values 47.480um 5.030um 47.650um 5.200um
paint mcon
box values 12.030um 15.420um 22.840um 15.590um
paint mvnsc
box values 12.030um 22.850um 22.840um 23.020um
paint mvnsc
box values 11.490um 15.960um 11.660um 22.480um
paint mvnsc
box values 23.210um 15.960um 23.380um 22.480um
paint mvnsc
box values 11.490um 15.420um 11.660um 15.590um
paint mcon
box values 23.210um 15.420um 23.380um 15.590um
paint mcon
box values 26.370um 15.420um 32.590um 15.590um
paint mvpsc
box values 26.370um 22.610um 32.590um 22.780um
paint mvpsc
box values 25.830um 15.960um 26.000um 22.240um
paint mvpsc
box values 32.960um 15.960um 33.130um 22.240um
paint mvpsc
box values 25.830um 15.420um 26.000um 15.590um
paint mcon
box values 32.960um 15.420um 33.130um 15.590um
paint mcon
box values 35.790um 15.420um 42.010um 15.590um
paint mvpsc
box values 35.790um 22.610um 42.010um 22.780um
paint mvpsc
box values 35.250um 15.960um 35.420um 22.240um
paint mvpsc
box values 42.380um 15.960um 42.550um 22.240um
paint mvpsc
box values 35.250um 15.420um 35.420um 15.590um
paint mcon
box values 42.380um 15.420um 42.550um 15.590um
paint mcon
box values 45.540um 15.420um 56.350um 15.590um
paint mvnsc
box values 45.540um 22.850um 56.350um 23.020um
paint mvnsc
box values 45.000um 15.960um 45.170um 22.480um
paint mvnsc
box values 56.720um 15.960um 56.890um 22.480um
paint mvnsc
box values 45.000um 15.420um 45.170um 15.590um
paint mcon
box values 56.720um 15.420um 56.890um 15.590um
paint mcon
box values 17.550um 27.340um 24.240um 27.510um
paint mvnsc
box values 17.550um 33.440um 24.240um 33.610um
paint mvnsc
box values 17.010um 27.880um 17.180um 33.070um
paint mvnsc
box values 24.610um 27.880um 24.780um 33.070um
paint mvnsc
box values 17.010um 27.340um 17.180um 27.510um
paint mcon
box values 24.610um 27.340um 24.780um 27.510um
paint mcon
box values 27.770um 27.340um 32.590um 27.510um
paint mvpsc
box values 27.770um 33.200um 32.590um 33.370um
paint mvpsc
box values 27.230um 27.880um 27.400um 32.830um
paint mvpsc
box values 32.960um 27.880um 33.130um 32.830um
paint mvpsc
box values 27.230um 27.340um 27.400um 27.510um
paint mcon
box values 32.960um 27.340um 33.130um 27.510um
paint mcon
box values 35.790um 27.340um 40.610um 27.510um
paint mvpsc
box values 35.790um 33.200um 40.610um 33.370um
paint mvpsc
box values 35.250um 27.880um 35.420um 32.830um
paint mvpsc
box values 40.980um 27.880um 41.150um 32.830um
paint mvpsc
box values 35.250um 27.340um 35.420um 27.510um
paint mcon
box values 40.980um 27.340um 41.150um 27.510um
paint mcon
box values 44.140um 27.340um 50.830um 27.510um
paint mvnsc
box values 44.140um 33.440um 50.830um 33.610um
paint mvnsc
box values 43.600um 27.880um 43.770um 33.070um
paint mvnsc
box values 51.200um 27.880um 51.370um 33.070um
paint mvnsc
box values 43.600um 27.340um 43.770um 27.510um
paint mcon
box values 51.200um 27.340um 51.370um 27.510um
paint mcon
box values 24.100um 37.930um 26.060um 38.100um
paint mvpsc
box values 24.100um 40.210um 26.060um 40.380um
paint mvpsc
box values 23.560um 38.470um 23.730um 39.840um
paint mvpsc
box values 26.430um 38.470um 26.600um 39.840um
paint mvpsc
box values 23.560um 37.930um 23.730um 38.100um
paint mcon
box values 26.430um 37.930um 26.600um 38.100um
paint mcon
box values 29.260um 37.930um 39.120um 38.100um
paint mvpsc
box values 29.260um 40.420um 39.120um 40.590um
paint mvpsc
box values 28.720um 38.470um 28.890um 40.050um
paint mvpsc
box values 39.490um 38.470um 39.660um 40.050um
paint mvpsc
box values 28.720um 37.930um 28.890um 38.100um
paint mcon
box values 39.490um 37.930um 39.660um 38.100um
paint mcon
box values 42.320um 37.930um 44.280um 38.100um
paint mvpsc
box values 42.320um 40.210um 44.280um 40.380um
paint mvpsc
box values 41.780um 38.470um 41.950um 39.840um
paint mvpsc
box values 44.650um 38.470um 44.820um 39.840um
paint mvpsc
box values 41.780um 37.930um 41.950um 38.100um
paint mcon
box values 44.650um 37.930um 44.820um 38.100um
paint mcon
box values 22.000um 45.370um 24.320um 45.540um
paint mvnsc
box values 22.000um 47.890um 24.320um 48.060um
paint mvnsc
box values 21.460um 45.910um 21.630um 47.520um
paint mvnsc
box values 24.690um 45.910um 24.860um 47.520um
paint mvnsc
box values 21.460um 45.370um 21.630um 45.540um
paint mcon
box values 24.690um 45.370um 24.860um 45.540um
paint mcon
box values 28.180um 45.370um 40.200um 45.540um
paint mvnsc
box values 28.180um 49.270um 40.200um 49.440um
paint mvnsc
box values 27.640um 45.910um 27.810um 48.900um
paint mvnsc
box values 40.570um 45.910um 40.740um 48.900um
paint mvnsc
box values 27.640um 45.370um 27.810um 45.540um
paint mcon
box values 40.570um 45.370um 40.740um 45.540um
paint mcon
box values 44.060um 45.370um 46.380um 45.540um
paint mvnsc
box values 44.060um 47.890um 46.380um 48.060um
paint mvnsc
box values 43.520um 45.910um 43.690um 47.520um
paint mvnsc
box values 46.750um 45.910um 46.920um 47.520um
paint mvnsc
box values 43.520um 45.370um 43.690um 45.540um
paint mcon
box values 46.750um 45.370um 46.920um 45.540um
paint mcon
box values 8.920um 55.600um 16.060um 55.770um
paint mvpsc
box values 8.920um 62.460um 16.060um 62.630um
paint mvpsc
box values 8.380um 56.140um 8.550um 62.090um
paint mvpsc
box values 16.430um 56.140um 16.600um 62.090um
paint mvpsc
box values 8.380um 55.600um 8.550um 55.770um
paint mcon
box values 16.430um 55.600um 16.600um 55.770um
paint mcon
box values 19.260um 55.600um 50.120um 55.770um
paint mvpsc
box values 19.260um 62.460um 50.120um 62.630um
paint mvpsc
box values 18.720um 56.140um 18.890um 62.090um
paint mvpsc
box values 50.490um 56.140um 50.660um 62.090um
paint mvpsc
box values 18.720um 55.600um 18.890um 55.770um
paint mcon
box values 50.490um 55.600um 50.660um 55.770um
paint mcon
box values 53.320um 55.600um 59.460um 55.770um
paint mvpsc
box values 53.320um 61.460um 59.460um 61.630um
paint mvpsc
box values 52.780um 56.140um 52.950um 61.090um
paint mvpsc
box values 59.830um 56.140um 60.000um 61.090um
paint mvpsc
box values 52.780um 55.600um 52.950um 55.770um
paint mcon
box values 59.830um 55.600um 60.000um 55.770um
paint mcon
box values 21.140um 68.790um 47.240um 68.960um
paint mvnsc
box values 21.140um 74.890um 47.240um 75.060um
paint mvnsc
box values 20.600um 69.330um 20.770um 74.520um
paint mvnsc
box values 47.610um 69.330um 47.780um 74.520um
paint mvnsc
box values 20.600um 68.790um 20.770um 68.960um
paint mcon
box values 47.610um 68.790um 47.780um 68.960um
paint mcon
box values 3.420um 78.920um 5.240um 79.090um
paint mvnsc
box values 3.420um 85.020um 5.240um 85.190um
paint mvnsc
box values 2.880um 79.460um 3.050um 84.650um
paint mvnsc
box values 5.610um 79.460um 5.780um 84.650um
paint mvnsc
box values 2.880um 78.920um 3.050um 79.090um
paint mcon
box values 5.610um 78.920um 5.780um 79.090um
paint mcon
box values 9.100um 78.920um 59.280um 79.090um
paint mvnsc
box values 9.100um 95.110um 59.280um 95.280um
paint mvnsc
box values 8.560um 79.460um 8.730um 94.740um
paint mvnsc
box values 59.650um 79.460um 59.820um 94.740um
paint mvnsc
box values 8.560um 78.920um 8.730um 79.090um
paint mcon
box values 59.650um 78.920um 59.820um 79.090um
paint mcon
box values 63.140um 78.920um 64.960um 79.090um
paint mvnsc
box values 63.140um 85.020um 64.960um 85.190um
paint mvnsc
box values 62.600um 79.460um 62.770um 84.650um
paint mvnsc
box values 65.330um 79.460um 65.500um 84.650um
paint mvnsc
box values 62.600um 78.920um 62.770um 79.090um
paint mcon
box values 65.330um 78.920um 65.500um 79.090um
paint mcon
box values 8.400um 100.980um 59.980um 101.150um
paint mvpsc
box values 8.400um 118.530um 59.980um 118.700um
paint mvpsc
box values 7.860um 101.520um 8.030um 118.160um
paint mvpsc
box values 60.350um 101.520um 60.520um 118.160um
paint mvpsc
box values 7.860um 100.980um 8.030um 101.150um
paint mcon
box values 60.350um 100.980um 60.520um 101.150um
paint mcon
box values 7.165um 122.560um 61.215um 122.730um
paint psc
box values 7.165um 147.530um 61.215um 147.700um
paint psc
box values 6.625um 123.100um 6.795um 147.160um
paint psc
box values 61.585um 123.100um 61.755um 147.160um
paint psc
box values 6.625um 122.560um 6.795um 122.730um
paint mcon
box values 61.585um 122.560um 61.755um 122.730um
paint mcon
box values 9.100um 87.015um 59.280um 87.185um
paint mvnsc
box values 8.400um 109.755um 59.980um 109.925um
paint mvpsc
box values 13.230um 12.470um 13.550um 12.790um
paint via3
box values 13.250um 12.490um 13.530um 12.770um
paint via2
box values 14.050um 2.900um 14.330um 3.180um
paint via2
box values 22.050um 12.040um 22.310um 12.300um
paint via1
box values 22.840um 12.040um 23.100um 12.300um
paint via1
box values 21.655um 3.830um 21.915um 4.090um
paint via1
box values 22.445um 3.370um 22.705um 3.630um
paint via1
box values 23.235um 3.830um 23.495um 4.090um
paint via1
box values 24.880um 12.500um 25.140um 12.760um
paint via1
box values 24.485um 4.290um 24.745um 4.550um
paint via1
box values 25.275um 3.370um 25.535um 3.630um
paint via1
box values 30.050um 12.040um 30.310um 12.300um
paint via1
box values 29.655um 3.830um 29.915um 4.090um
paint via1
box values 30.445um 2.910um 30.705um 3.170um
paint via1
box values 31.730um 12.500um 31.990um 12.760um
paint via1
box values 31.335um 4.290um 31.595um 4.550um
paint via1
box values 32.125um 2.910um 32.385um 3.170um
paint via1
box values 36.390um 12.500um 36.650um 12.760um
paint via1
box values 36.785um 4.290um 37.045um 4.550um
paint via1
box values 35.995um 2.910um 36.255um 3.170um
paint via1
box values 38.070um 12.040um 38.330um 12.300um
paint via1
box values 38.465um 3.830um 38.725um 4.090um
paint via1
box values 37.675um 2.910um 37.935um 3.170um
paint via1
box values 43.240um 12.500um 43.500um 12.760um
paint via1
box values 43.635um 4.290um 43.895um 4.550um
paint via1
box values 42.845um 3.370um 43.105um 3.630um
paint via1
box values 46.070um 12.040um 46.330um 12.300um
paint via1
box values 45.280um 12.040um 45.540um 12.300um
paint via1
box values 46.465um 3.830um 46.725um 4.090um
paint via1
box values 45.675um 3.370um 45.935um 3.630um
paint via1
box values 44.885um 3.830um 45.145um 4.090um
paint via1
box values 54.830um 12.470um 55.150um 12.790um
paint via3
box values 54.850um 12.490um 55.130um 12.770um
paint via2
box values 54.050um 2.900um 54.330um 3.180um
paint via2
box values 13.060um 24.420um 13.320um 24.680um
paint via1
box values 14.350um 24.420um 14.610um 24.680um
paint via1
box values 15.640um 24.420um 15.900um 24.680um
paint via1
box values 16.930um 24.420um 17.190um 24.680um
paint via1
box values 18.220um 24.420um 18.480um 24.680um
paint via1
box values 19.510um 24.420um 19.770um 24.680um
paint via1
box values 12.415um 14.220um 12.675um 14.480um
paint via1
box values 13.705um 13.760um 13.965um 14.020um
paint via1
box values 14.995um 14.220um 15.255um 14.480um
paint via1
box values 16.285um 13.760um 16.545um 14.020um
paint via1
box values 17.575um 14.220um 17.835um 14.480um
paint via1
box values 18.865um 13.760um 19.125um 14.020um
paint via1
box values 20.155um 14.220um 20.415um 14.480um
paint via1
box values 21.800um 23.500um 22.060um 23.760um
paint via1
box values 21.405um 14.680um 21.665um 14.940um
paint via1
box values 22.195um 14.220um 22.455um 14.480um
paint via1
box values 26.970um 23.500um 27.230um 23.760um
paint via1
box values 26.575um 14.680um 26.835um 14.940um
paint via1
box values 27.365um 14.220um 27.625um 14.480um
paint via1
box values 28.900um 23.960um 29.160um 24.220um
paint via1
box values 30.190um 23.960um 30.450um 24.220um
paint via1
box values 31.480um 23.960um 31.740um 24.220um
paint via1
box values 28.255um 14.220um 28.515um 14.480um
paint via1
box values 29.545um 13.300um 29.805um 13.560um
paint via1
box values 30.835um 14.220um 31.095um 14.480um
paint via1
box values 32.125um 13.300um 32.385um 13.560um
paint via1
box values 39.220um 23.960um 39.480um 24.220um
paint via1
box values 37.930um 23.960um 38.190um 24.220um
paint via1
box values 36.640um 23.960um 36.900um 24.220um
paint via1
box values 39.865um 14.220um 40.125um 14.480um
paint via1
box values 38.575um 13.300um 38.835um 13.560um
paint via1
box values 37.285um 14.220um 37.545um 14.480um
paint via1
box values 35.995um 13.300um 36.255um 13.560um
paint via1
box values 41.150um 23.500um 41.410um 23.760um
paint via1
box values 41.545um 14.680um 41.805um 14.940um
paint via1
box values 40.755um 14.220um 41.015um 14.480um
paint via1
box values 46.320um 23.500um 46.580um 23.760um
paint via1
box values 46.715um 14.680um 46.975um 14.940um
paint via1
box values 45.925um 14.220um 46.185um 14.480um
paint via1
box values 55.060um 24.420um 55.320um 24.680um
paint via1
box values 53.770um 24.420um 54.030um 24.680um
paint via1
box values 52.480um 24.420um 52.740um 24.680um
paint via1
box values 51.190um 24.420um 51.450um 24.680um
paint via1
box values 49.900um 24.420um 50.160um 24.680um
paint via1
box values 48.610um 24.420um 48.870um 24.680um
paint via1
box values 55.705um 14.220um 55.965um 14.480um
paint via1
box values 54.415um 13.760um 54.675um 14.020um
paint via1
box values 53.125um 14.220um 53.385um 14.480um
paint via1
box values 51.835um 13.760um 52.095um 14.020um
paint via1
box values 50.545um 14.220um 50.805um 14.480um
paint via1
box values 49.255um 13.760um 49.515um 14.020um
paint via1
box values 47.965um 14.220um 48.225um 14.480um
paint via1
box values 18.330um 35.010um 18.590um 35.270um
paint via1
box values 19.120um 35.010um 19.380um 35.270um
paint via1
box values 17.935um 25.220um 18.195um 25.480um
paint via1
box values 18.725um 26.140um 18.985um 26.400um
paint via1
box values 19.515um 25.220um 19.775um 25.480um
paint via1
box values 21.160um 35.010um 21.420um 35.270um
paint via1
box values 20.765um 26.600um 21.025um 26.860um
paint via1
box values 21.555um 25.680um 21.815um 25.940um
paint via1
box values 23.200um 34.550um 23.460um 34.810um
paint via1
box values 22.805um 26.600um 23.065um 26.860um
paint via1
box values 23.595um 25.680um 23.855um 25.940um
paint via1
box values 28.370um 35.010um 28.630um 35.270um
paint via1
box values 27.975um 25.680um 28.235um 25.940um
paint via1
box values 28.765um 26.140um 29.025um 26.400um
paint via1
box values 30.050um 35.010um 30.310um 35.270um
paint via1
box values 29.655um 26.600um 29.915um 26.860um
paint via1
box values 30.445um 26.600um 30.705um 26.860um
paint via1
box values 31.730um 34.550um 31.990um 34.810um
paint via1
box values 31.335um 26.600um 31.595um 26.860um
paint via1
box values 32.125um 25.220um 32.385um 25.480um
paint via1
box values 36.390um 34.090um 36.650um 34.350um
paint via1
box values 36.785um 26.600um 37.045um 26.860um
paint via1
box values 35.995um 25.220um 36.255um 25.480um
paint via1
box values 38.070um 35.010um 38.330um 35.270um
paint via1
box values 38.465um 26.600um 38.725um 26.860um
paint via1
box values 37.675um 26.600um 37.935um 26.860um
paint via1
box values 39.750um 35.010um 40.010um 35.270um
paint via1
box values 40.145um 25.680um 40.405um 25.940um
paint via1
box values 39.355um 26.140um 39.615um 26.400um
paint via1
box values 44.920um 34.090um 45.180um 34.350um
paint via1
box values 45.315um 26.600um 45.575um 26.860um
paint via1
box values 44.525um 25.680um 44.785um 25.940um
paint via1
box values 46.960um 35.010um 47.220um 35.270um
paint via1
box values 47.355um 26.600um 47.615um 26.860um
paint via1
box values 46.565um 25.680um 46.825um 25.940um
paint via1
box values 49.790um 35.010um 50.050um 35.270um
paint via1
box values 49.000um 35.010um 49.260um 35.270um
paint via1
box values 50.185um 25.220um 50.445um 25.480um
paint via1
box values 49.395um 26.140um 49.655um 26.400um
paint via1
box values 48.605um 25.220um 48.865um 25.480um
paint via1
box values 24.950um 41.990um 25.210um 42.250um
paint via1
box values 24.305um 36.730um 24.565um 36.990um
paint via1
box values 25.595um 37.190um 25.855um 37.450um
paint via1
box values 29.860um 42.450um 30.120um 42.710um
paint via1
box values 29.465um 35.810um 29.725um 36.070um
paint via1
box values 30.255um 35.810um 30.515um 36.070um
paint via1
box values 31.540um 41.070um 31.800um 41.330um
paint via1
box values 31.145um 36.730um 31.405um 36.990um
paint via1
box values 31.935um 35.810um 32.195um 36.070um
paint via1
box values 33.220um 41.530um 33.480um 41.790um
paint via1
box values 32.825um 36.270um 33.085um 36.530um
paint via1
box values 33.615um 35.810um 33.875um 36.070um
paint via1
box values 34.900um 41.530um 35.160um 41.790um
paint via1
box values 35.295um 36.270um 35.555um 36.530um
paint via1
box values 34.505um 35.810um 34.765um 36.070um
paint via1
box values 36.580um 41.070um 36.840um 41.330um
paint via1
box values 36.975um 36.730um 37.235um 36.990um
paint via1
box values 36.185um 35.810um 36.445um 36.070um
paint via1
box values 38.260um 42.450um 38.520um 42.710um
paint via1
box values 38.655um 35.810um 38.915um 36.070um
paint via1
box values 37.865um 35.810um 38.125um 36.070um
paint via1
box values 43.170um 41.990um 43.430um 42.250um
paint via1
box values 43.815um 36.270um 44.075um 36.530um
paint via1
box values 42.525um 37.190um 42.785um 37.450um
paint via1
box values 23.030um 51.300um 23.290um 51.560um
paint via1
box values 22.385um 44.170um 22.645um 44.430um
paint via1
box values 23.675um 44.630um 23.935um 44.890um
paint via1
box values 28.960um 50.840um 29.220um 51.100um
paint via1
box values 28.565um 43.250um 28.825um 43.510um
paint via1
box values 29.355um 43.250um 29.615um 43.510um
paint via1
box values 31.000um 49.920um 31.260um 50.180um
paint via1
box values 30.605um 44.170um 30.865um 44.430um
paint via1
box values 31.395um 43.250um 31.655um 43.510um
paint via1
box values 33.040um 50.380um 33.300um 50.640um
paint via1
box values 32.645um 43.710um 32.905um 43.970um
paint via1
box values 33.435um 43.250um 33.695um 43.510um
paint via1
box values 35.080um 50.380um 35.340um 50.640um
paint via1
box values 35.475um 43.710um 35.735um 43.970um
paint via1
box values 34.685um 43.250um 34.945um 43.510um
paint via1
box values 37.120um 49.920um 37.380um 50.180um
paint via1
box values 37.515um 44.170um 37.775um 44.430um
paint via1
box values 36.725um 43.250um 36.985um 43.510um
paint via1
box values 39.160um 50.840um 39.420um 51.100um
paint via1
box values 39.555um 43.250um 39.815um 43.510um
paint via1
box values 38.765um 43.250um 39.025um 43.510um
paint via1
box values 45.090um 51.300um 45.350um 51.560um
paint via1
box values 45.735um 43.710um 45.995um 43.970um
paint via1
box values 44.445um 44.630um 44.705um 44.890um
paint via1
box values 11.270um 64.490um 11.530um 64.750um
paint via1
box values 9.125um 53.940um 9.385um 54.200um
paint via1
box values 13.415um 52.100um 13.675um 52.360um
paint via1
box values 14.950um 64.030um 15.210um 64.290um
paint via1
box values 14.305um 53.480um 14.565um 53.740um
paint via1
box values 15.595um 52.100um 15.855um 52.360um
paint via1
box values 21.610um 64.950um 21.870um 65.210um
paint via1
box values 19.465um 52.100um 19.725um 52.360um
paint via1
box values 23.755um 52.100um 24.015um 52.360um
paint via1
box values 26.790um 64.490um 27.050um 64.750um
paint via1
box values 24.645um 52.560um 24.905um 52.820um
paint via1
box values 28.935um 52.100um 29.195um 52.360um
paint via1
box values 31.970um 64.490um 32.230um 64.750um
paint via1
box values 29.825um 54.860um 30.085um 55.120um
paint via1
box values 34.115um 52.100um 34.375um 52.360um
paint via1
box values 37.150um 64.490um 37.410um 64.750um
paint via1
box values 39.295um 54.860um 39.555um 55.120um
paint via1
box values 35.005um 52.100um 35.265um 52.360um
paint via1
box values 42.330um 64.490um 42.590um 64.750um
paint via1
box values 44.475um 53.020um 44.735um 53.280um
paint via1
box values 40.185um 52.100um 40.445um 52.360um
paint via1
box values 47.510um 64.950um 47.770um 65.210um
paint via1
box values 49.655um 52.100um 49.915um 52.360um
paint via1
box values 45.365um 52.100um 45.625um 52.360um
paint via1
box values 54.670um 63.110um 54.930um 63.370um
paint via1
box values 53.525um 54.860um 53.785um 55.120um
paint via1
box values 55.815um 53.940um 56.075um 54.200um
paint via1
box values 57.850um 63.570um 58.110um 63.830um
paint via1
box values 56.705um 54.400um 56.965um 54.660um
paint via1
box values 58.995um 53.940um 59.255um 54.200um
paint via1
box values 22.170um 76.000um 22.430um 76.260um
paint via1
box values 21.525um 66.670um 21.785um 66.930um
paint via1
box values 22.815um 66.210um 23.075um 66.470um
paint via1
box values 24.710um 76.000um 24.970um 76.260um
paint via1
box values 24.065um 67.130um 24.325um 67.390um
paint via1
box values 25.355um 66.210um 25.615um 66.470um
paint via1
box values 27.250um 76.000um 27.510um 76.260um
paint via1
box values 26.605um 67.590um 26.865um 67.850um
paint via1
box values 27.895um 66.210um 28.155um 66.470um
paint via1
box values 29.790um 76.000um 30.050um 76.260um
paint via1
box values 29.145um 68.050um 29.405um 68.310um
paint via1
box values 30.435um 66.210um 30.695um 66.470um
paint via1
box values 32.330um 75.540um 32.590um 75.800um
paint via1
box values 31.685um 65.750um 31.945um 66.010um
paint via1
box values 32.975um 67.590um 33.235um 67.850um
paint via1
box values 34.870um 75.540um 35.130um 75.800um
paint via1
box values 34.225um 65.750um 34.485um 66.010um
paint via1
box values 35.515um 68.050um 35.775um 68.310um
paint via1
box values 38.910um 75.540um 39.170um 75.800um
paint via1
box values 36.765um 68.050um 37.025um 68.310um
paint via1
box values 41.055um 66.210um 41.315um 66.470um
paint via1
box values 44.450um 75.540um 44.710um 75.800um
paint via1
box values 42.305um 67.590um 42.565um 67.850um
paint via1
box values 46.595um 66.210um 46.855um 66.470um
paint via1
box values 4.200um 96.680um 4.460um 96.940um
paint via1
box values 3.805um 77.260um 4.065um 77.520um
paint via1
box values 4.595um 77.720um 4.855um 77.980um
paint via1
box values 11.630um 86.340um 11.890um 86.600um
paint via1
box values 9.485um 76.800um 9.745um 77.060um
paint via1
box values 13.775um 76.800um 14.035um 77.060um
paint via1
box values 17.170um 85.880um 17.430um 86.140um
paint via1
box values 21.460um 85.880um 21.720um 86.140um
paint via1
box values 15.025um 77.720um 15.285um 77.980um
paint via1
box values 19.315um 76.800um 19.575um 77.060um
paint via1
box values 23.605um 77.720um 23.865um 77.980um
paint via1
box values 27.000um 85.880um 27.260um 86.140um
paint via1
box values 31.290um 85.880um 31.550um 86.140um
paint via1
box values 24.855um 78.180um 25.115um 78.440um
paint via1
box values 29.145um 76.800um 29.405um 77.060um
paint via1
box values 33.435um 78.180um 33.695um 78.440um
paint via1
box values 36.830um 85.880um 37.090um 86.140um
paint via1
box values 41.120um 85.880um 41.380um 86.140um
paint via1
box values 34.685um 77.720um 34.945um 77.980um
paint via1
box values 38.975um 76.800um 39.235um 77.060um
paint via1
box values 43.265um 77.720um 43.525um 77.980um
paint via1
box values 46.660um 85.880um 46.920um 86.140um
paint via1
box values 50.950um 85.880um 51.210um 86.140um
paint via1
box values 44.515um 78.180um 44.775um 78.440um
paint via1
box values 48.805um 76.800um 49.065um 77.060um
paint via1
box values 53.095um 78.180um 53.355um 78.440um
paint via1
box values 56.490um 86.340um 56.750um 86.600um
paint via1
box values 54.345um 76.800um 54.605um 77.060um
paint via1
box values 58.635um 76.800um 58.895um 77.060um
paint via1
box values 11.630um 96.220um 11.890um 96.480um
paint via1
box values 9.485um 87.140um 9.745um 87.400um
paint via1
box values 13.775um 87.140um 14.035um 87.400um
paint via1
box values 17.170um 95.760um 17.430um 96.020um
paint via1
box values 21.460um 95.760um 21.720um 96.020um
paint via1
box values 15.025um 88.060um 15.285um 88.320um
paint via1
box values 19.315um 87.140um 19.575um 87.400um
paint via1
box values 23.605um 88.060um 23.865um 88.320um
paint via1
box values 27.000um 95.760um 27.260um 96.020um
paint via1
box values 31.290um 95.760um 31.550um 96.020um
paint via1
box values 24.855um 87.600um 25.115um 87.860um
paint via1
box values 29.145um 87.140um 29.405um 87.400um
paint via1
box values 33.435um 87.600um 33.695um 87.860um
paint via1
box values 36.830um 95.760um 37.090um 96.020um
paint via1
box values 41.120um 95.760um 41.380um 96.020um
paint via1
box values 34.685um 88.060um 34.945um 88.320um
paint via1
box values 38.975um 87.140um 39.235um 87.400um
paint via1
box values 43.265um 88.060um 43.525um 88.320um
paint via1
box values 46.660um 95.760um 46.920um 96.020um
paint via1
box values 50.950um 95.760um 51.210um 96.020um
paint via1
box values 44.515um 87.600um 44.775um 87.860um
paint via1
box values 48.805um 87.140um 49.065um 87.400um
paint via1
box values 53.095um 87.600um 53.355um 87.860um
paint via1
box values 56.490um 96.220um 56.750um 96.480um
paint via1
box values 54.345um 87.140um 54.605um 87.400um
paint via1
box values 58.635um 87.140um 58.895um 87.400um
paint via1
box values 63.920um 96.680um 64.180um 96.940um
paint via1
box values 64.315um 77.260um 64.575um 77.520um
paint via1
box values 63.525um 77.720um 63.785um 77.980um
paint via1
box values 10.750um 108.160um 11.010um 108.420um
paint via1
box values 8.605um 97.480um 8.865um 97.740um
paint via1
box values 12.895um 97.480um 13.155um 97.740um
paint via1
box values 15.930um 107.700um 16.190um 107.960um
paint via1
box values 13.785um 98.400um 14.045um 98.660um
paint via1
box values 18.075um 97.940um 18.335um 98.200um
paint via1
box values 21.110um 107.700um 21.370um 107.960um
paint via1
box values 18.965um 99.320um 19.225um 99.580um
paint via1
box values 23.255um 99.780um 23.515um 100.040um
paint via1
box values 26.290um 107.700um 26.550um 107.960um
paint via1
box values 24.145um 100.240um 24.405um 100.500um
paint via1
box values 28.435um 98.860um 28.695um 99.120um
paint via1
box values 31.470um 107.700um 31.730um 107.960um
paint via1
box values 29.325um 98.400um 29.585um 98.660um
paint via1
box values 33.615um 97.940um 33.875um 98.200um
paint via1
box values 36.650um 107.700um 36.910um 107.960um
paint via1
box values 34.505um 98.400um 34.765um 98.660um
paint via1
box values 38.795um 97.940um 39.055um 98.200um
paint via1
box values 41.830um 107.700um 42.090um 107.960um
paint via1
box values 39.685um 99.320um 39.945um 99.580um
paint via1
box values 43.975um 99.780um 44.235um 100.040um
paint via1
box values 47.010um 107.700um 47.270um 107.960um
paint via1
box values 44.865um 100.240um 45.125um 100.500um
paint via1
box values 49.155um 98.860um 49.415um 99.120um
paint via1
box values 52.190um 107.700um 52.450um 107.960um
paint via1
box values 50.045um 98.400um 50.305um 98.660um
paint via1
box values 54.335um 97.940um 54.595um 98.200um
paint via1
box values 57.370um 108.160um 57.630um 108.420um
paint via1
box values 55.225um 97.480um 55.485um 97.740um
paint via1
box values 59.515um 97.480um 59.775um 97.740um
paint via1
box values 10.750um 119.640um 11.010um 119.900um
paint via1
box values 8.605um 108.960um 8.865um 109.220um
paint via1
box values 12.895um 108.960um 13.155um 109.220um
paint via1
box values 15.930um 119.180um 16.190um 119.440um
paint via1
box values 13.785um 109.880um 14.045um 110.140um
paint via1
box values 18.075um 109.420um 18.335um 109.680um
paint via1
box values 21.110um 119.180um 21.370um 119.440um
paint via1
box values 18.965um 110.800um 19.225um 111.060um
paint via1
box values 23.255um 111.260um 23.515um 111.520um
paint via1
box values 26.290um 119.180um 26.550um 119.440um
paint via1
box values 24.145um 111.720um 24.405um 111.980um
paint via1
box values 28.435um 110.340um 28.695um 110.600um
paint via1
box values 31.470um 119.180um 31.730um 119.440um
paint via1
box values 29.325um 109.880um 29.585um 110.140um
paint via1
box values 33.615um 109.420um 33.875um 109.680um
paint via1
box values 36.650um 119.180um 36.910um 119.440um
paint via1
box values 34.505um 109.880um 34.765um 110.140um
paint via1
box values 38.795um 109.420um 39.055um 109.680um
paint via1
box values 41.830um 119.180um 42.090um 119.440um
paint via1
box values 39.685um 110.800um 39.945um 111.060um
paint via1
box values 43.975um 111.260um 44.235um 111.520um
paint via1
box values 47.010um 119.180um 47.270um 119.440um
paint via1
box values 44.865um 111.720um 45.125um 111.980um
paint via1
box values 49.155um 110.340um 49.415um 110.600um
paint via1
box values 52.190um 119.180um 52.450um 119.440um
paint via1
box values 50.045um 109.880um 50.305um 110.140um
paint via1
box values 54.335um 109.420um 54.595um 109.680um
paint via1
box values 57.370um 119.640um 57.630um 119.900um
paint via1
box values 55.225um 108.960um 55.485um 109.220um
paint via1
box values 59.515um 108.960um 59.775um 109.220um
paint via1
box values 7.930um 120.440um 8.190um 120.700um
paint via1
box values 7.930um 150.940um 8.190um 151.200um
paint via1
box values 9.940um 120.900um 10.200um 121.160um
paint via1
box values 9.940um 150.480um 10.200um 150.740um
paint via1
box values 11.950um 121.360um 12.210um 121.620um
paint via1
box values 11.950um 150.020um 12.210um 150.280um
paint via1
box values 13.960um 121.820um 14.220um 122.080um
paint via1
box values 13.960um 149.560um 14.220um 149.820um
paint via1
box values 15.970um 120.900um 16.230um 121.160um
paint via1
box values 15.970um 149.100um 16.230um 149.360um
paint via1
box values 17.980um 121.360um 18.240um 121.620um
paint via1
box values 17.980um 148.640um 18.240um 148.900um
paint via1
box values 19.990um 120.900um 20.250um 121.160um
paint via1
box values 19.990um 149.100um 20.250um 149.360um
paint via1
box values 22.000um 121.360um 22.260um 121.620um
paint via1
box values 22.000um 148.640um 22.260um 148.900um
paint via1
box values 24.010um 120.900um 24.270um 121.160um
paint via1
box values 24.010um 149.100um 24.270um 149.360um
paint via1
box values 26.020um 121.360um 26.280um 121.620um
paint via1
box values 26.020um 148.640um 26.280um 148.900um
paint via1
box values 28.030um 121.820um 28.290um 122.080um
paint via1
box values 28.030um 148.180um 28.290um 148.440um
paint via1
box values 30.040um 121.360um 30.300um 121.620um
paint via1
box values 30.040um 149.100um 30.300um 149.360um
paint via1
box values 32.050um 121.820um 32.310um 122.080um
paint via1
box values 32.050um 148.640um 32.310um 148.900um
paint via1
box values 34.060um 120.900um 34.320um 121.160um
paint via1
box values 34.060um 148.180um 34.320um 148.440um
paint via1
box values 36.070um 121.820um 36.330um 122.080um
paint via1
box values 36.070um 150.020um 36.330um 150.280um
paint via1
box values 38.080um 121.360um 38.340um 121.620um
paint via1
box values 38.080um 150.480um 38.340um 150.740um
paint via1
box values 40.090um 120.900um 40.350um 121.160um
paint via1
box values 40.090um 149.560um 40.350um 149.820um
paint via1
box values 42.100um 121.360um 42.360um 121.620um
paint via1
box values 42.100um 150.020um 42.360um 150.280um
paint via1
box values 44.110um 120.900um 44.370um 121.160um
paint via1
box values 44.110um 150.480um 44.370um 150.740um
paint via1
box values 46.120um 121.360um 46.380um 121.620um
paint via1
box values 46.120um 150.020um 46.380um 150.280um
paint via1
box values 48.130um 120.900um 48.390um 121.160um
paint via1
box values 48.130um 150.480um 48.390um 150.740um
paint via1
box values 50.140um 121.360um 50.400um 121.620um
paint via1
box values 50.140um 150.020um 50.400um 150.280um
paint via1
box values 52.150um 120.900um 52.410um 121.160um
paint via1
box values 52.150um 150.480um 52.410um 150.740um
paint via1
box values 54.160um 120.440um 54.420um 120.700um
paint via1
box values 54.160um 149.560um 54.420um 149.820um
paint via1
box values 56.170um 120.440um 56.430um 120.700um
paint via1
box values 56.170um 150.020um 56.430um 150.280um
paint via1
box values 58.180um 120.440um 58.440um 120.700um
paint via1
box values 58.180um 150.480um 58.440um 150.740um
paint via1
box values 60.190um 120.440um 60.450um 120.700um
paint via1
box values 60.190um 150.940um 60.450um 151.200um
paint via1
box values 20.685um 3.370um 20.945um 3.630um
paint via1
box values 26.245um 3.370um 26.505um 3.630um
paint via1
box values 28.865um 2.910um 29.125um 3.170um
paint via1
box values 32.915um 2.910um 33.175um 3.170um
paint via1
box values 35.205um 2.910um 35.465um 3.170um
paint via1
box values 39.255um 2.910um 39.515um 3.170um
paint via1
box values 41.875um 3.370um 42.135um 3.630um
paint via1
box values 47.435um 3.370um 47.695um 3.630um
paint via1
box values 11.445um 13.760um 11.705um 14.020um
paint via1
box values 23.165um 13.760um 23.425um 14.020um
paint via1
box values 25.785um 13.300um 26.045um 13.560um
paint via1
box values 32.915um 13.300um 33.175um 13.560um
paint via1
box values 35.205um 13.300um 35.465um 13.560um
paint via1
box values 42.335um 13.300um 42.595um 13.560um
paint via1
box values 44.955um 13.760um 45.215um 14.020um
paint via1
box values 56.675um 13.760um 56.935um 14.020um
paint via1
box values 16.965um 25.680um 17.225um 25.940um
paint via1
box values 24.565um 25.680um 24.825um 25.940um
paint via1
box values 27.185um 25.220um 27.445um 25.480um
paint via1
box values 32.915um 25.220um 33.175um 25.480um
paint via1
box values 35.205um 25.220um 35.465um 25.480um
paint via1
box values 40.935um 25.220um 41.195um 25.480um
paint via1
box values 43.555um 25.680um 43.815um 25.940um
paint via1
box values 51.155um 25.680um 51.415um 25.940um
paint via1
box values 23.515um 35.810um 23.775um 36.070um
paint via1
box values 26.385um 35.810um 26.645um 36.070um
paint via1
box values 28.675um 35.810um 28.935um 36.070um
paint via1
box values 39.445um 35.810um 39.705um 36.070um
paint via1
box values 41.735um 35.810um 41.995um 36.070um
paint via1
box values 44.605um 35.810um 44.865um 36.070um
paint via1
box values 21.415um 43.250um 21.675um 43.510um
paint via1
box values 24.645um 43.250um 24.905um 43.510um
paint via1
box values 27.595um 43.250um 27.855um 43.510um
paint via1
box values 40.525um 43.250um 40.785um 43.510um
paint via1
box values 43.475um 43.250um 43.735um 43.510um
paint via1
box values 46.705um 43.250um 46.965um 43.510um
paint via1
box values 8.335um 52.100um 8.595um 52.360um
paint via1
box values 16.385um 52.100um 16.645um 52.360um
paint via1
box values 18.675um 52.100um 18.935um 52.360um
paint via1
box values 50.445um 52.100um 50.705um 52.360um
paint via1
box values 52.735um 52.100um 52.995um 52.360um
paint via1
box values 59.785um 52.100um 60.045um 52.360um
paint via1
box values 20.555um 66.210um 20.815um 66.470um
paint via1
box values 47.565um 66.210um 47.825um 66.470um
paint via1
box values 2.835um 76.800um 3.095um 77.060um
paint via1
box values 5.565um 76.800um 5.825um 77.060um
paint via1
box values 8.515um 76.800um 8.775um 77.060um
paint via1
box values 59.605um 76.800um 59.865um 77.060um
paint via1
box values 62.555um 76.800um 62.815um 77.060um
paint via1
box values 65.285um 76.800um 65.545um 77.060um
paint via1
box values 7.815um 97.480um 8.075um 97.740um
paint via1
box values 60.305um 97.480um 60.565um 97.740um
paint via1
box values 6.580um 120.440um 6.840um 120.700um
paint via1
box values 61.540um 120.440um 61.800um 120.700um
paint via1
box values 34.050um 108.150um 34.330um 108.430um
paint via2
box values 34.050um 108.950um 34.330um 109.230um
paint via2
box values 34.050um 97.470um 34.330um 97.750um
paint via2
box values 3.650um 2.900um 3.930um 3.180um
paint via2
box values 3.650um 13.290um 3.930um 13.570um
paint via2
box values 3.650um 25.210um 3.930um 25.490um
paint via2
box values 3.650um 35.800um 3.930um 36.080um
paint via2
box values 3.650um 42.440um 3.930um 42.720um
paint via2
box values 3.650um 51.290um 3.930um 51.570um
paint via2
box values 3.650um 52.090um 3.930um 52.370um
paint via2
box values 3.650um 64.940um 3.930um 65.220um
paint via2
box values 3.650um 65.740um 3.930um 66.020um
paint via2
box values 3.650um 97.470um 3.930um 97.750um
paint via2
box values 3.650um 119.630um 3.930um 119.910um
paint via2
box values 3.650um 120.430um 3.930um 120.710um
paint via2
box values 3.650um 150.930um 3.930um 151.210um
paint via2
box values 64.450um 2.900um 64.730um 3.180um
paint via2
box values 64.450um 13.290um 64.730um 13.570um
paint via2
box values 64.450um 25.210um 64.730um 25.490um
paint via2
box values 64.450um 35.800um 64.730um 36.080um
paint via2
box values 64.450um 42.440um 64.730um 42.720um
paint via2
box values 64.450um 51.290um 64.730um 51.570um
paint via2
box values 64.450um 52.090um 64.730um 52.370um
paint via2
box values 64.450um 64.940um 64.730um 65.220um
paint via2
box values 64.450um 65.740um 64.730um 66.020um
paint via2
box values 64.450um 97.470um 64.730um 97.750um
paint via2
box values 64.450um 119.630um 64.730um 119.910um
paint via2
box values 64.450um 120.430um 64.730um 120.710um
paint via2
box values 64.450um 150.930um 64.730um 151.210um
paint via2
box values 34.050um 86.330um 34.330um 86.610um
paint via2
box values 34.050um 87.130um 34.330um 87.410um
paint via2
box values 34.050um 76.790um 34.330um 77.070um
paint via2
box values 4.450um 3.360um 4.730um 3.640um
paint via2
box values 4.450um 13.750um 4.730um 14.030um
paint via2
box values 4.450um 25.670um 4.730um 25.950um
paint via2
box values 4.450um 41.980um 4.730um 42.260um
paint via2
box values 4.450um 43.240um 4.730um 43.520um
paint via2
box values 4.450um 50.830um 4.730um 51.110um
paint via2
box values 4.450um 66.200um 4.730um 66.480um
paint via2
box values 4.450um 76.790um 4.730um 77.070um
paint via2
box values 4.450um 96.210um 4.730um 96.490um
paint via2
box values 63.650um 3.360um 63.930um 3.640um
paint via2
box values 63.650um 13.750um 63.930um 14.030um
paint via2
box values 63.650um 25.670um 63.930um 25.950um
paint via2
box values 63.650um 41.980um 63.930um 42.260um
paint via2
box values 63.650um 43.240um 63.930um 43.520um
paint via2
box values 63.650um 50.830um 63.930um 51.110um
paint via2
box values 63.650um 66.200um 63.930um 66.480um
paint via2
box values 63.650um 76.790um 63.930um 77.070um
paint via2
box values 63.650um 96.210um 63.930um 96.490um
paint via2
box values 5.250um 52.550um 5.530um 52.830um
paint via2
box values 5.250um 64.480um 5.530um 64.760um
paint via2
box values 62.850um 52.550um 63.130um 52.830um
paint via2
box values 62.850um 64.480um 63.130um 64.760um
paint via2
box values 6.050um 24.410um 6.330um 24.690um
paint via2
box values 6.050um 53.010um 6.330um 53.290um
paint via2
box values 6.050um 66.660um 6.330um 66.940um
paint via2
box values 6.050um 75.990um 6.330um 76.270um
paint via2
box values 62.050um 24.410um 62.330um 24.690um
paint via2
box values 62.050um 53.010um 62.330um 53.290um
paint via2
box values 62.050um 66.660um 62.330um 66.940um
paint via2
box values 62.050um 75.990um 62.330um 76.270um
paint via2
box values 6.850um 23.950um 7.130um 24.230um
paint via2
box values 6.850um 53.470um 7.130um 53.750um
paint via2
box values 6.850um 64.020um 7.130um 64.300um
paint via2
box values 6.850um 67.120um 7.130um 67.400um
paint via2
box values 61.250um 23.950um 61.530um 24.230um
paint via2
box values 61.250um 53.470um 61.530um 53.750um
paint via2
box values 61.250um 64.020um 61.530um 64.300um
paint via2
box values 61.250um 67.120um 61.530um 67.400um
paint via2
box values 30.050um 26.130um 30.330um 26.410um
paint via2
box values 30.050um 37.180um 30.330um 37.460um
paint via2
box values 30.050um 41.060um 30.330um 41.340um
paint via2
box values 30.050um 44.620um 30.330um 44.900um
paint via2
box values 30.050um 49.910um 30.330um 50.190um
paint via2
box values 30.050um 54.850um 30.330um 55.130um
paint via2
box values 38.050um 26.130um 38.330um 26.410um
paint via2
box values 38.050um 37.180um 38.330um 37.460um
paint via2
box values 38.050um 41.520um 38.330um 41.800um
paint via2
box values 38.050um 44.620um 38.330um 44.900um
paint via2
box values 38.050um 50.370um 38.330um 50.650um
paint via2
box values 38.050um 54.850um 38.330um 55.130um
paint via2
box values 40.450um 35.000um 40.730um 35.280um
paint via2
box values 40.450um 36.260um 40.730um 36.540um
paint via2
box values 40.450um 43.700um 40.730um 43.980um
paint via2
box values 27.650um 35.000um 27.930um 35.280um
paint via2
box values 27.650um 36.720um 27.930um 37.000um
paint via2
box values 27.650um 44.160um 27.930um 44.440um
paint via2
box values 42.850um 23.490um 43.130um 23.770um
paint via2
box values 42.850um 26.590um 43.130um 26.870um
paint via2
box values 42.850um 34.540um 43.130um 34.820um
paint via2
box values 25.250um 23.490um 25.530um 23.770um
paint via2
box values 25.250um 26.590um 25.530um 26.870um
paint via2
box values 25.250um 34.080um 25.530um 34.360um
paint via2
box values 42.850um 12.490um 43.130um 12.770um
paint via2
box values 42.850um 14.670um 43.130um 14.950um
paint via2
box values 25.250um 12.490um 25.530um 12.770um
paint via2
box values 25.250um 14.670um 25.530um 14.950um
paint via2
box values 45.250um 4.280um 45.530um 4.560um
paint via2
box values 45.250um 12.030um 45.530um 12.310um
paint via2
box values 22.850um 4.280um 23.130um 4.560um
paint via2
box values 22.850um 12.030um 23.130um 12.310um
paint via2
box values 47.650um 3.820um 47.930um 4.100um
paint via2
box values 47.650um 96.670um 47.930um 96.950um
paint via2
box values 20.450um 3.820um 20.730um 4.100um
paint via2
box values 20.450um 96.670um 20.730um 96.950um
paint via2
box values 38.850um 87.590um 39.130um 87.870um
paint via2
box values 38.850um 77.710um 39.130um 77.990um
paint via2
box values 36.450um 109.410um 36.730um 109.690um
paint via2
box values 36.450um 97.930um 36.730um 98.210um
paint via2
box values 34.850um 75.530um 35.130um 75.810um
paint via2
box values 34.850um 97.930um 35.130um 98.210um
paint via2
box values 34.850um 149.550um 35.130um 149.830um
paint via2
box values 31.650um 109.870um 31.930um 110.150um
paint via2
box values 31.650um 98.390um 31.930um 98.670um
paint via2
box values 33.250um 85.870um 33.530um 86.150um
paint via2
box values 33.250um 88.050um 33.530um 88.330um
paint via2
box values 33.250um 78.170um 33.530um 78.450um
paint via2
box values 32.450um 78.170um 32.730um 78.450um
paint via2
box values 32.450um 95.750um 32.730um 96.030um
paint via2
box values 32.450um 98.390um 32.730um 98.670um
paint via2
box values 33.250um 63.100um 33.530um 63.380um
paint via2
box values 33.250um 67.580um 33.530um 67.860um
paint via2
box values 35.650um 63.560um 35.930um 63.840um
paint via2
box values 35.650um 68.040um 35.930um 68.320um
paint via2
box values 30.850um 75.530um 31.130um 75.810um
paint via2
box values 33.250um 107.690um 33.530um 107.970um
paint via2
box values 33.250um 119.170um 33.530um 119.450um
paint via2
box values 39.650um 54.390um 39.930um 54.670um
paint via2
box values 39.650um 67.580um 39.930um 67.860um
paint via2
box values 39.650um 119.170um 39.930um 119.450um
paint via2
box values 35.650um 111.250um 35.930um 111.530um
paint via2
box values 35.650um 98.850um 35.930um 99.130um
paint via2
box values 30.050um 98.850um 30.330um 99.130um
paint via2
box values 30.050um 150.010um 30.330um 150.290um
paint via2
box values 38.850um 110.330um 39.130um 110.610um
paint via2
box values 38.850um 99.770um 39.130um 100.050um
paint via2
box values 29.250um 99.770um 29.530um 100.050um
paint via2
box values 29.250um 150.470um 29.530um 150.750um
paint via2
box values 37.250um 111.710um 37.530um 111.990um
paint via2
box values 37.250um 99.310um 37.530um 99.590um
paint via2
box values 38.050um 77.250um 38.330um 77.530um
paint via2
box values 38.050um 99.310um 38.330um 99.590um
paint via2
box values 28.450um 110.790um 28.730um 111.070um
paint via2
box values 28.450um 100.230um 28.730um 100.510um
paint via2
box values 27.650um 77.250um 27.930um 77.530um
paint via2
box values 27.650um 100.230um 27.930um 100.510um
paint via2
box values 42.050um 54.850um 42.330um 55.130um
paint via2
box values 42.050um 68.040um 42.330um 68.320um
paint via2
box values 42.050um 75.530um 42.330um 75.810um
paint via2
box values 53.250um 121.350um 53.530um 121.630um
paint via2
box values 53.250um 150.010um 53.530um 150.290um
paint via2
box values 54.850um 120.890um 55.130um 121.170um
paint via2
box values 54.850um 150.470um 55.130um 150.750um
paint via2
box values 1.000um 1.000um 67.380um 1.290um
paint mvpsd
box values 1.000um 152.820um 67.380um 153.110um
paint mvpsd
box values 1.000um 1.000um 1.290um 153.110um
paint mvpsd
box values 67.090um 1.000um 67.380um 153.110um
paint mvpsd
box values 1.060um 1.060um 67.320um 1.230um
paint li
box values 1.060um 152.880um 67.320um 153.050um
paint li
box values 1.060um 1.060um 1.230um 153.050um
paint li
box values 67.150um 1.060um 67.320um 153.050um
paint li
box values 1.000um 1.000um 1.290um 1.290um
paint li
box values 1.030um 1.000um 1.260um 1.290um
paint m1
box values 67.090um 1.000um 67.380um 1.290um
paint li
box values 67.120um 1.000um 67.350um 1.290um
paint m1
box values 1.000um 1.000um 67.380um 1.290um
paint m1
box values 1.000um 152.820um 67.380um 153.110um
paint m1
box values 1.000um 1.000um 1.290um 153.110um
paint m1
box values 67.090um 1.000um 67.380um 153.110um
paint m1
box values 3.605um 0.995um 4.550um 1.295um
paint m2
box values 64.405um 0.995um 65.350um 1.295um
paint m2
box values 1.600um 1.060um 66.780um 1.230um
paint mvpsc
box values 1.600um 152.880um 66.780um 153.050um
paint mvpsc
box values 1.060um 1.600um 1.230um 152.510um
paint mvpsc
box values 67.150um 1.600um 67.320um 152.510um
paint mvpsc
box values 1.060um 1.060um 1.230um 1.230um
paint mcon
box values 67.150um 1.060um 67.320um 1.230um
paint mcon
box values 1.600um 1.060um 66.780um 1.230um
paint mcon
box values 1.600um 152.880um 66.780um 153.050um
paint mcon
box values 1.060um 1.600um 1.230um 152.510um
paint mcon
box values 67.150um 1.600um 67.320um 152.510um
paint mcon
box values 3.650um 1.005um 3.930um 1.285um
paint via2
box values 4.260um 1.015um 4.520um 1.275um
paint via1
box values 64.450um 1.005um 64.730um 1.285um
paint via2
box values 65.060um 1.015um 65.320um 1.275um
paint via1

box values 3.590um 0.000um 3.990um 0.600um
label vss c metal3
port make 2
box values 4.390um 0.000um 4.790um 0.600um
label vdda c metal3
port make 1
box values 5.190um 0.000um 5.590um 0.600um
label ibias c metal3
port make 9
box values 29.990um 0.000um 30.390um 0.600um
label inp c metal3
port make 3
box values 37.990um 0.000um 38.390um 0.600um
label inn c metal3
port make 4
box values 47.590um 0.000um 47.990um 0.600um
label drvn c metal3
port make 8
box values 20.390um 0.000um 20.790um 0.600um
label drvp c metal3
port make 7
box values 30.790um 153.510um 31.190um 154.110um
label vref c metal3
port make 10
box values 37.990um 153.510um 38.390um 154.110um
label sump c metal3
port make 5
box values 27.590um 153.510um 27.990um 154.110um
label sumn c metal3
port make 6

gds write [file join $root build/gds/current_comparator.gds]
quit -noprompt
