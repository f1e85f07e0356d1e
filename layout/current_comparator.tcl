# current_comparator layout, written by arrhythmic_sizer
if {[file tail [pwd]] ne "magic"} {
    puts stderr "run this script from build/magic"
    exit 1
}
set root [file normalize ../..]
drc off
load current_comparator
box values 0 0 0 0

box values 5.315um 6.630um 5.315um 6.630um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 3.85
dict set params l 3.85
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 clp_0 {*}$params
box values 15.345um 6.220um 15.345um 6.220um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mswp {*}$params
box values 17.385um 6.220um 17.385um 6.220um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mdbp {*}$params
box values 20.215um 6.220um 20.215um 6.220um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mebp {*}$params
box values 25.565um 6.220um 25.565um 6.220um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mdap {*}$params
box values 27.245um 6.220um 27.245um 6.220um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 meap {*}$params
box values 31.905um 6.220um 31.905um 6.220um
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
box values 33.585um 6.220um 33.585um 6.220um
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
box values 38.575um 6.220um 38.575um 6.220um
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
box values 40.615um 6.220um 40.615um 6.220um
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
box values 43.445um 6.220um 43.445um 6.220um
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
box values 49.205um 6.630um 49.205um 6.630um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 3.85
dict set params l 3.85
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cln_0 {*}$params
select cell cln_0
sideways
select clear
box values 8.145um 16.610um 8.145um 16.610um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 1
dict set params nf 6
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mspp {*}$params
box values 17.135um 16.610um 17.135um 16.610um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mwpp {*}$params
box values 22.485um 16.610um 22.485um 16.610um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mwnp {*}$params
box values 24.165um 16.610um 24.165um 16.610um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 1
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 msnp {*}$params
box values 31.905um 16.610um 31.905um 16.610um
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
box values 36.665um 16.610um 36.665um 16.610um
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
box values 41.655um 16.610um 41.655um 16.610um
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
box values 43.695um 16.610um 43.695um 16.610um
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
box values 13.665um 28.530um 13.665um 28.530um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mfpp {*}$params
box values 16.495um 28.530um 16.495um 28.530um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mlap {*}$params
box values 18.535um 28.530um 18.535um 28.530um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mlbp {*}$params
box values 23.885um 28.530um 23.885um 28.530um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mfnp {*}$params
box values 25.565um 28.530um 25.565um 28.530um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mlcp {*}$params
box values 27.245um 28.530um 27.245um 28.530um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mldp {*}$params
box values 31.905um 28.530um 31.905um 28.530um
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
box values 33.585um 28.530um 33.585um 28.530um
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
box values 35.265um 28.530um 35.265um 28.530um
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
box values 40.255um 28.530um 40.255um 28.530um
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
box values 42.295um 28.530um 42.295um 28.530um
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
box values 44.335um 28.530um 44.335um 28.530um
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
box values 20.215um 39.120um 20.215um 39.120um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.42
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mtnp {*}$params
box values 25.375um 39.120um 25.375um 39.120um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 inputs_dummy0 {*}$params
box values 27.055um 39.120um 27.055um 39.120um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 miap_0 {*}$params
box values 28.735um 39.120um 28.735um 39.120um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mian_0 {*}$params
box values 30.415um 39.120um 30.415um 39.120um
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
box values 32.095um 39.120um 32.095um 39.120um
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
box values 33.775um 39.120um 33.775um 39.120um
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
box values 38.435um 39.120um 38.435um 39.120um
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
box values 18.115um 46.560um 18.115um 46.560um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 0.42
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mtpp {*}$params
box values 24.295um 46.560um 24.295um 46.560um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 inverters_dummy0 {*}$params
box values 26.335um 46.560um 26.335um 46.560um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mibp_0 {*}$params
box values 28.375um 46.560um 28.375um 46.560um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mibn_0 {*}$params
box values 30.415um 46.560um 30.415um 46.560um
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
box values 32.455um 46.560um 32.455um 46.560um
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
box values 34.495um 46.560um 34.495um 46.560um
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
box values 40.175um 46.560um 40.175um 46.560um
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
box values 5.035um 56.790um 5.035um 56.790um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mot_0 {*}$params
box values 10.215um 56.790um 10.215um 56.790um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mbn {*}$params
box values 15.375um 56.790um 15.375um 56.790um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy0 {*}$params
box values 20.555um 56.790um 20.555um 56.790um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mbi_0 {*}$params
box values 25.735um 56.790um 25.735um 56.790um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 3.75
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mhp_0 {*}$params
box values 30.915um 56.790um 30.915um 56.790um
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
box values 36.095um 56.790um 36.095um 56.790um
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
box values 41.275um 56.790um 41.275um 56.790um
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
box values 49.435um 56.790um 49.435um 56.790um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 moa {*}$params
box values 52.615um 56.790um 52.615um 56.790um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mob {*}$params
box values 17.255um 69.980um 17.255um 69.980um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mbp {*}$params
box values 19.795um 69.980um 19.795um 69.980um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mbq {*}$params
box values 22.335um 69.980um 22.335um 69.980um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mua {*}$params
box values 24.875um 69.980um 24.875um 69.980um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mub {*}$params
box values 27.415um 69.980um 27.415um 69.980um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mfa {*}$params
box values 29.955um 69.980um 29.955um 69.980um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mfb {*}$params
box values 32.495um 69.980um 32.495um 69.980um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 moc {*}$params
box values 38.035um 69.980um 38.035um 69.980um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mod {*}$params
box values 5.215um 79.650um 5.215um 79.650um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 source_dummy0 {*}$params
box values 10.755um 79.650um 10.755um 79.650um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_0 {*}$params
box values 20.585um 79.650um 20.585um 79.650um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_0 {*}$params
box values 30.415um 79.650um 30.415um 79.650um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_1 {*}$params
box values 40.245um 79.650um 40.245um 79.650um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_1 {*}$params
box values 50.075um 79.650um 50.075um 79.650um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 source_dummy1 {*}$params
box values 5.215um 88.740um 5.215um 88.740um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 source_dummy2 {*}$params
box values 10.755um 88.740um 10.755um 88.740um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_2 {*}$params
box values 20.585um 88.740um 20.585um 88.740um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_2 {*}$params
box values 30.415um 88.740um 30.415um 88.740um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_3 {*}$params
box values 40.245um 88.740um 40.245um 88.740um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_3 {*}$params
box values 50.075um 88.740um 50.075um 88.740um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 source_dummy3 {*}$params
box values 4.515um 101.250um 4.515um 101.250um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy0 {*}$params
box values 9.695um 101.250um 9.695um 101.250um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_0 {*}$params
box values 14.875um 101.250um 14.875um 101.250um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_0 {*}$params
box values 20.055um 101.250um 20.055um 101.250um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_0 {*}$params
box values 25.235um 101.250um 25.235um 101.250um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_1 {*}$params
box values 30.415um 101.250um 30.415um 101.250um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_2 {*}$params
box values 35.595um 101.250um 35.595um 101.250um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_1 {*}$params
box values 40.775um 101.250um 40.775um 101.250um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_1 {*}$params
box values 45.955um 101.250um 45.955um 101.250um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_3 {*}$params
box values 51.135um 101.250um 51.135um 101.250um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy1 {*}$params
box values 4.515um 111.940um 4.515um 111.940um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy2 {*}$params
box values 9.695um 111.940um 9.695um 111.940um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_4 {*}$params
box values 14.875um 111.940um 14.875um 111.940um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_2 {*}$params
box values 20.055um 111.940um 20.055um 111.940um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_2 {*}$params
box values 25.235um 111.940um 25.235um 111.940um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_5 {*}$params
box values 30.415um 111.940um 30.415um 111.940um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_6 {*}$params
box values 35.595um 111.940um 35.595um 111.940um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_3 {*}$params
box values 40.775um 111.940um 40.775um 111.940um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_3 {*}$params
box values 45.955um 111.940um 45.955um 111.940um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_7 {*}$params
box values 51.135um 111.940um 51.135um 111.940um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy3 {*}$params
box values 3.280um 122.830um 3.280um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 chains_dummy0 {*}$params
box values 5.290um 122.830um 5.290um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_0 {*}$params
box values 7.300um 122.830um 7.300um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_0 {*}$params
box values 9.310um 122.830um 9.310um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_0 {*}$params
box values 11.320um 122.830um 11.320um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_1 {*}$params
box values 13.330um 122.830um 13.330um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_1 {*}$params
box values 15.340um 122.830um 15.340um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_2 {*}$params
box values 17.350um 122.830um 17.350um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_2 {*}$params
box values 19.360um 122.830um 19.360um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_3 {*}$params
box values 21.370um 122.830um 21.370um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_3 {*}$params
box values 23.380um 122.830um 23.380um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_1 {*}$params
box values 25.390um 122.830um 25.390um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_4 {*}$params
box values 27.400um 122.830um 27.400um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_4 {*}$params
box values 29.410um 122.830um 29.410um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_2 {*}$params
box values 31.420um 122.830um 31.420um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_5 {*}$params
box values 33.430um 122.830um 33.430um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_5 {*}$params
box values 35.440um 122.830um 35.440um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_3 {*}$params
box values 37.450um 122.830um 37.450um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_6 {*}$params
box values 39.460um 122.830um 39.460um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_6 {*}$params
box values 41.470um 122.830um 41.470um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_7 {*}$params
box values 43.480um 122.830um 43.480um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_7 {*}$params
box values 45.490um 122.830um 45.490um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_8 {*}$params
box values 47.500um 122.830um 47.500um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_8 {*}$params
box values 49.510um 122.830um 49.510um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_4 {*}$params
box values 51.520um 122.830um 51.520um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_9 {*}$params
box values 53.530um 122.830um 53.530um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_9 {*}$params
box values 55.540um 122.830um 55.540um 122.830um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 chains_dummy1 {*}$params

box values 16.135um 75.910um 44.095um 78.530um
paint nwell
box values 37.055um 45.440um 39.055um 48.910um
paint nwell
box values 21.175um 45.440um 23.175um 48.910um
paint nwell
box values 4.095um 78.530um 56.135um 95.670um
paint nwell
box values 16.135um 68.860um 44.095um 75.910um
paint nwell
box values 39.055um 45.440um 43.235um 48.910um
paint nwell
box values 23.175um 45.440um 37.055um 50.290um
paint nwell
box values 16.995um 45.440um 21.175um 48.910um
paint nwell
box values 39.135um 27.410um 47.685um 34.460um
paint nwell
box values 12.545um 27.410um 21.095um 34.460um
paint nwell
box values 40.535um 15.490um 53.205um 23.870um
paint nwell
box values 7.025um 15.490um 19.695um 23.870um
paint nwell
box values 37.455um 5.100um 46.005um 12.150um
paint nwell
box values 14.225um 5.100um 22.775um 12.150um
paint nwell
box values 14.555um 5.430um 22.445um 5.720um
paint mvnsd
box values 14.555um 11.530um 22.445um 11.820um
paint mvnsd
box values 14.555um 5.430um 14.845um 11.820um
paint mvnsd
box values 22.155um 5.430um 22.445um 11.820um
paint mvnsd
box values 14.615um 5.490um 22.385um 5.660um
paint li
box values 14.615um 11.590um 22.385um 11.760um
paint li
box values 14.615um 5.490um 14.785um 11.760um
paint li
box values 22.215um 5.490um 22.385um 11.760um
paint li
box values 14.555um 5.430um 14.845um 5.720um
paint li
box values 14.585um 5.430um 14.815um 5.720um
paint m1
box values 22.155um 5.430um 22.445um 5.720um
paint li
box values 22.185um 5.430um 22.415um 5.720um
paint m1
box values 24.775um 5.430um 29.115um 5.720um
paint mvpsd
box values 24.775um 11.290um 29.115um 11.580um
paint mvpsd
box values 24.775um 5.430um 25.065um 11.580um
paint mvpsd
box values 28.825um 5.430um 29.115um 11.580um
paint mvpsd
box values 24.835um 5.490um 29.055um 5.660um
paint li
box values 24.835um 11.350um 29.055um 11.520um
paint li
box values 24.835um 5.490um 25.005um 11.520um
paint li
box values 28.885um 5.490um 29.055um 11.520um
paint li
box values 24.775um 5.430um 25.065um 5.720um
paint li
box values 24.805um 5.430um 25.035um 5.720um
paint m1
box values 28.825um 5.430um 29.115um 5.720um
paint li
box values 28.855um 5.430um 29.085um 5.720um
paint m1
box values 31.115um 5.430um 35.455um 5.720um
paint mvpsd
box values 31.115um 11.290um 35.455um 11.580um
paint mvpsd
box values 31.115um 5.430um 31.405um 11.580um
paint mvpsd
box values 35.165um 5.430um 35.455um 11.580um
paint mvpsd
box values 31.175um 5.490um 35.395um 5.660um
paint li
box values 31.175um 11.350um 35.395um 11.520um
paint li
box values 31.175um 5.490um 31.345um 11.520um
paint li
box values 35.225um 5.490um 35.395um 11.520um
paint li
box values 31.115um 5.430um 31.405um 5.720um
paint li
box values 31.145um 5.430um 31.375um 5.720um
paint m1
box values 35.165um 5.430um 35.455um 5.720um
paint li
box values 35.195um 5.430um 35.425um 5.720um
paint m1
box values 37.785um 5.430um 45.675um 5.720um
paint mvnsd
box values 37.785um 11.530um 45.675um 11.820um
paint mvnsd
box values 37.785um 5.430um 38.075um 11.820um
paint mvnsd
box values 45.385um 5.430um 45.675um 11.820um
paint mvnsd
box values 37.845um 5.490um 45.615um 5.660um
paint li
box values 37.845um 11.590um 45.615um 11.760um
paint li
box values 37.845um 5.490um 38.015um 11.760um
paint li
box values 45.445um 5.490um 45.615um 11.760um
paint li
box values 37.785um 5.430um 38.075um 5.720um
paint li
box values 37.815um 5.430um 38.045um 5.720um
paint m1
box values 45.385um 5.430um 45.675um 5.720um
paint li
box values 45.415um 5.430um 45.645um 5.720um
paint m1
box values 7.355um 15.820um 19.365um 16.110um
paint mvnsd
box values 7.355um 23.250um 19.365um 23.540um
paint mvnsd
box values 7.355um 15.820um 7.645um 23.540um
paint mvnsd
box values 19.075um 15.820um 19.365um 23.540um
paint mvnsd
box values 7.415um 15.880um 19.305um 16.050um
paint li
box values 7.415um 23.310um 19.305um 23.480um
paint li
box values 7.415um 15.880um 7.585um 23.480um
paint li
box values 19.135um 15.880um 19.305um 23.480um
paint li
box values 7.355um 15.820um 7.645um 16.110um
paint li
box values 7.385um 15.820um 7.615um 16.110um
paint m1
box values 19.075um 15.820um 19.365um 16.110um
paint li
box values 19.105um 15.820um 19.335um 16.110um
paint m1
box values 21.695um 15.820um 29.115um 16.110um
paint mvpsd
box values 21.695um 23.010um 29.115um 23.300um
paint mvpsd
box values 21.695um 15.820um 21.985um 23.300um
paint mvpsd
box values 28.825um 15.820um 29.115um 23.300um
paint mvpsd
box values 21.755um 15.880um 29.055um 16.050um
paint li
box values 21.755um 23.070um 29.055um 23.240um
paint li
box values 21.755um 15.880um 21.925um 23.240um
paint li
box values 28.885um 15.880um 29.055um 23.240um
paint li
box values 21.695um 15.820um 21.985um 16.110um
paint li
box values 21.725um 15.820um 21.955um 16.110um
paint m1
box values 28.825um 15.820um 29.115um 16.110um
paint li
box values 28.855um 15.820um 29.085um 16.110um
paint m1
box values 31.115um 15.820um 38.535um 16.110um
paint mvpsd
box values 31.115um 23.010um 38.535um 23.300um
paint mvpsd
box values 31.115um 15.820um 31.405um 23.300um
paint mvpsd
box values 38.245um 15.820um 38.535um 23.300um
paint mvpsd
box values 31.175um 15.880um 38.475um 16.050um
paint li
box values 31.175um 23.070um 38.475um 23.240um
paint li
box values 31.175um 15.880um 31.345um 23.240um
paint li
box values 38.305um 15.880um 38.475um 23.240um
paint li
box values 31.115um 15.820um 31.405um 16.110um
paint li
box values 31.145um 15.820um 31.375um 16.110um
paint m1
box values 38.245um 15.820um 38.535um 16.110um
paint li
box values 38.275um 15.820um 38.505um 16.110um
paint m1
box values 40.865um 15.820um 52.875um 16.110um
paint mvnsd
box values 40.865um 23.250um 52.875um 23.540um
paint mvnsd
box values 40.865um 15.820um 41.155um 23.540um
paint mvnsd
box values 52.585um 15.820um 52.875um 23.540um
paint mvnsd
box values 40.925um 15.880um 52.815um 16.050um
paint li
box values 40.925um 23.310um 52.815um 23.480um
paint li
box values 40.925um 15.880um 41.095um 23.480um
paint li
box values 52.645um 15.880um 52.815um 23.480um
paint li
box values 40.865um 15.820um 41.155um 16.110um
paint li
box values 40.895um 15.820um 41.125um 16.110um
paint m1
box values 52.585um 15.820um 52.875um 16.110um
paint li
box values 52.615um 15.820um 52.845um 16.110um
paint m1
box values 12.875um 27.740um 20.765um 28.030um
paint mvnsd
box values 12.875um 33.840um 20.765um 34.130um
paint mvnsd
box values 12.875um 27.740um 13.165um 34.130um
paint mvnsd
box values 20.475um 27.740um 20.765um 34.130um
paint mvnsd
box values 12.935um 27.800um 20.705um 27.970um
paint li
box values 12.935um 33.900um 20.705um 34.070um
paint li
box values 12.935um 27.800um 13.105um 34.070um
paint li
box values 20.535um 27.800um 20.705um 34.070um
paint li
box values 12.875um 27.740um 13.165um 28.030um
paint li
box values 12.905um 27.740um 13.135um 28.030um
paint m1
box values 20.475um 27.740um 20.765um 28.030um
paint li
box values 20.505um 27.740um 20.735um 28.030um
paint m1
box values 23.095um 27.740um 29.115um 28.030um
paint mvpsd
box values 23.095um 33.600um 29.115um 33.890um
paint mvpsd
box values 23.095um 27.740um 23.385um 33.890um
paint mvpsd
box values 28.825um 27.740um 29.115um 33.890um
paint mvpsd
box values 23.155um 27.800um 29.055um 27.970um
paint li
box values 23.155um 33.660um 29.055um 33.830um
paint li
box values 23.155um 27.800um 23.325um 33.830um
paint li
box values 28.885um 27.800um 29.055um 33.830um
paint li
box values 23.095um 27.740um 23.385um 28.030um
paint li
box values 23.125um 27.740um 23.355um 28.030um
paint m1
box values 28.825um 27.740um 29.115um 28.030um
paint li
box values 28.855um 27.740um 29.085um 28.030um
paint m1
box values 31.115um 27.740um 37.135um 28.030um
paint mvpsd
box values 31.115um 33.600um 37.135um 33.890um
paint mvpsd
box values 31.115um 27.740um 31.405um 33.890um
paint mvpsd
box values 36.845um 27.740um 37.135um 33.890um
paint mvpsd
box values 31.175um 27.800um 37.075um 27.970um
paint li
box values 31.175um 33.660um 37.075um 33.830um
paint li
box values 31.175um 27.800um 31.345um 33.830um
paint li
box values 36.905um 27.800um 37.075um 33.830um
paint li
box values 31.115um 27.740um 31.405um 28.030um
paint li
box values 31.145um 27.740um 31.375um 28.030um
paint m1
box values 36.845um 27.740um 37.135um 28.030um
paint li
box values 36.875um 27.740um 37.105um 28.030um
paint m1
box values 39.465um 27.740um 47.355um 28.030um
paint mvnsd
box values 39.465um 33.840um 47.355um 34.130um
paint mvnsd
box values 39.465um 27.740um 39.755um 34.130um
paint mvnsd
box values 47.065um 27.740um 47.355um 34.130um
paint mvnsd
box values 39.525um 27.800um 47.295um 27.970um
paint li
box values 39.525um 33.900um 47.295um 34.070um
paint li
box values 39.525um 27.800um 39.695um 34.070um
paint li
box values 47.125um 27.800um 47.295um 34.070um
paint li
box values 39.465um 27.740um 39.755um 28.030um
paint li
box values 39.495um 27.740um 39.725um 28.030um
paint m1
box values 47.065um 27.740um 47.355um 28.030um
paint li
box values 47.095um 27.740um 47.325um 28.030um
paint m1
box values 19.425um 38.330um 22.585um 38.620um
paint mvpsd
box values 19.425um 40.610um 22.585um 40.900um
paint mvpsd
box values 19.425um 38.330um 19.715um 40.900um
paint mvpsd
box values 22.295um 38.330um 22.585um 40.900um
paint mvpsd
box values 19.485um 38.390um 22.525um 38.560um
paint li
box values 19.485um 40.670um 22.525um 40.840um
paint li
box values 19.485um 38.390um 19.655um 40.840um
paint li
box values 22.355um 38.390um 22.525um 40.840um
paint li
box values 19.425um 38.330um 19.715um 38.620um
paint li
box values 19.455um 38.330um 19.685um 38.620um
paint m1
box values 22.295um 38.330um 22.585um 38.620um
paint li
box values 22.325um 38.330um 22.555um 38.620um
paint m1
box values 24.585um 38.330um 35.645um 38.620um
paint mvpsd
box values 24.585um 40.820um 35.645um 41.110um
paint mvpsd
box values 24.585um 38.330um 24.875um 41.110um
paint mvpsd
box values 35.355um 38.330um 35.645um 41.110um
paint mvpsd
box values 24.645um 38.390um 35.585um 38.560um
paint li
box values 24.645um 40.880um 35.585um 41.050um
paint li
box values 24.645um 38.390um 24.815um 41.050um
paint li
box values 35.415um 38.390um 35.585um 41.050um
paint li
box values 24.585um 38.330um 24.875um 38.620um
paint li
box values 24.615um 38.330um 24.845um 38.620um
paint m1
box values 35.355um 38.330um 35.645um 38.620um
paint li
box values 35.385um 38.330um 35.615um 38.620um
paint m1
box values 37.645um 38.330um 40.805um 38.620um
paint mvpsd
box values 37.645um 40.610um 40.805um 40.900um
paint mvpsd
box values 37.645um 38.330um 37.935um 40.900um
paint mvpsd
box values 40.515um 38.330um 40.805um 40.900um
paint mvpsd
box values 37.705um 38.390um 40.745um 38.560um
paint li
box values 37.705um 40.670um 40.745um 40.840um
paint li
box values 37.705um 38.390um 37.875um 40.840um
paint li
box values 40.575um 38.390um 40.745um 40.840um
paint li
box values 37.645um 38.330um 37.935um 38.620um
paint li
box values 37.675um 38.330um 37.905um 38.620um
paint m1
box values 40.515um 38.330um 40.805um 38.620um
paint li
box values 40.545um 38.330um 40.775um 38.620um
paint m1
box values 17.325um 45.770um 20.845um 46.060um
paint mvnsd
box values 17.325um 48.290um 20.845um 48.580um
paint mvnsd
box values 17.325um 45.770um 17.615um 48.580um
paint mvnsd
box values 20.555um 45.770um 20.845um 48.580um
paint mvnsd
box values 17.385um 45.830um 20.785um 46.000um
paint li
box values 17.385um 48.350um 20.785um 48.520um
paint li
box values 17.385um 45.830um 17.555um 48.520um
paint li
box values 20.615um 45.830um 20.785um 48.520um
paint li
box values 17.325um 45.770um 17.615um 46.060um
paint li
box values 17.355um 45.770um 17.585um 46.060um
paint m1
box values 20.555um 45.770um 20.845um 46.060um
paint li
box values 20.585um 45.770um 20.815um 46.060um
paint m1
box values 23.505um 45.770um 36.725um 46.060um
paint mvnsd
box values 23.505um 49.670um 36.725um 49.960um
paint mvnsd
box values 23.505um 45.770um 23.795um 49.960um
paint mvnsd
box values 36.435um 45.770um 36.725um 49.960um
paint mvnsd
box values 23.565um 45.830um 36.665um 46.000um
paint li
box values 23.565um 49.730um 36.665um 49.900um
paint li
box values 23.565um 45.830um 23.735um 49.900um
paint li
box values 36.495um 45.830um 36.665um 49.900um
paint li
box values 23.505um 45.770um 23.795um 46.060um
paint li
box values 23.535um 45.770um 23.765um 46.060um
paint m1
box values 36.435um 45.770um 36.725um 46.060um
paint li
box values 36.465um 45.770um 36.695um 46.060um
paint m1
box values 39.385um 45.770um 42.905um 46.060um
paint mvnsd
box values 39.385um 48.290um 42.905um 48.580um
paint mvnsd
box values 39.385um 45.770um 39.675um 48.580um
paint mvnsd
box values 42.615um 45.770um 42.905um 48.580um
paint mvnsd
box values 39.445um 45.830um 42.845um 46.000um
paint li
box values 39.445um 48.350um 42.845um 48.520um
paint li
box values 39.445um 45.830um 39.615um 48.520um
paint li
box values 42.675um 45.830um 42.845um 48.520um
paint li
box values 39.385um 45.770um 39.675um 46.060um
paint li
box values 39.415um 45.770um 39.645um 46.060um
paint m1
box values 42.615um 45.770um 42.905um 46.060um
paint li
box values 42.645um 45.770um 42.875um 46.060um
paint m1
box values 4.245um 56.000um 12.585um 56.290um
paint mvpsd
box values 4.245um 62.860um 12.585um 63.150um
paint mvpsd
box values 4.245um 56.000um 4.535um 63.150um
paint mvpsd
box values 12.295um 56.000um 12.585um 63.150um
paint mvpsd
box values 4.305um 56.060um 12.525um 56.230um
paint li
box values 4.305um 62.920um 12.525um 63.090um
paint li
box values 4.305um 56.060um 4.475um 63.090um
paint li
box values 12.355um 56.060um 12.525um 63.090um
paint li
box values 4.245um 56.000um 4.535um 56.290um
paint li
box values 4.275um 56.000um 4.505um 56.290um
paint m1
box values 12.295um 56.000um 12.585um 56.290um
paint li
box values 12.325um 56.000um 12.555um 56.290um
paint m1
box values 14.585um 56.000um 46.645um 56.290um
paint mvpsd
box values 14.585um 62.860um 46.645um 63.150um
paint mvpsd
box values 14.585um 56.000um 14.875um 63.150um
paint mvpsd
box values 46.355um 56.000um 46.645um 63.150um
paint mvpsd
box values 14.645um 56.060um 46.585um 56.230um
paint li
box values 14.645um 62.920um 46.585um 63.090um
paint li
box values 14.645um 56.060um 14.815um 63.090um
paint li
box values 46.415um 56.060um 46.585um 63.090um
paint li
box values 14.585um 56.000um 14.875um 56.290um
paint li
box values 14.615um 56.000um 14.845um 56.290um
paint m1
box values 46.355um 56.000um 46.645um 56.290um
paint li
box values 46.385um 56.000um 46.615um 56.290um
paint m1
box values 48.645um 56.000um 55.985um 56.290um
paint mvpsd
box values 48.645um 61.860um 55.985um 62.150um
paint mvpsd
box values 48.645um 56.000um 48.935um 62.150um
paint mvpsd
box values 55.695um 56.000um 55.985um 62.150um
paint mvpsd
box values 48.705um 56.060um 55.925um 56.230um
paint li
box values 48.705um 61.920um 55.925um 62.090um
paint li
box values 48.705um 56.060um 48.875um 62.090um
paint li
box values 55.755um 56.060um 55.925um 62.090um
paint li
box values 48.645um 56.000um 48.935um 56.290um
paint li
box values 48.675um 56.000um 48.905um 56.290um
paint m1
box values 55.695um 56.000um 55.985um 56.290um
paint li
box values 55.725um 56.000um 55.955um 56.290um
paint m1
box values 16.465um 69.190um 43.765um 69.480um
paint mvnsd
box values 16.465um 75.290um 43.765um 75.580um
paint mvnsd
box values 16.465um 69.190um 16.755um 75.580um
paint mvnsd
box values 43.475um 69.190um 43.765um 75.580um
paint mvnsd
box values 16.525um 69.250um 43.705um 69.420um
paint li
box values 16.525um 75.350um 43.705um 75.520um
paint li
box values 16.525um 69.250um 16.695um 75.520um
paint li
box values 43.535um 69.250um 43.705um 75.520um
paint li
box values 16.465um 69.190um 16.755um 69.480um
paint li
box values 16.495um 69.190um 16.725um 69.480um
paint m1
box values 43.475um 69.190um 43.765um 69.480um
paint li
box values 43.505um 69.190um 43.735um 69.480um
paint m1
box values 4.425um 78.860um 55.805um 79.150um
paint mvnsd
box values 4.425um 95.050um 55.805um 95.340um
paint mvnsd
box values 4.425um 78.860um 4.715um 95.340um
paint mvnsd
box values 55.515um 78.860um 55.805um 95.340um
paint mvnsd
box values 4.485um 78.920um 55.745um 79.090um
paint li
box values 4.485um 95.110um 55.745um 95.280um
paint li
box values 4.485um 78.920um 4.655um 95.280um
paint li
box values 55.575um 78.920um 55.745um 95.280um
paint li
box values 4.425um 78.860um 4.715um 79.150um
paint li
box values 4.455um 78.860um 4.685um 79.150um
paint m1
box values 55.515um 78.860um 55.805um 79.150um
paint li
box values 55.545um 78.860um 55.775um 79.150um
paint m1
box values 3.725um 100.460um 56.505um 100.750um
paint mvpsd
box values 3.725um 118.010um 56.505um 118.300um
paint mvpsd
box values 3.725um 100.460um 4.015um 118.300um
paint mvpsd
box values 56.215um 100.460um 56.505um 118.300um
paint mvpsd
box values 3.785um 100.520um 56.445um 100.690um
paint li
box values 3.785um 118.070um 56.445um 118.240um
paint li
box values 3.785um 100.520um 3.955um 118.240um
paint li
box values 56.275um 100.520um 56.445um 118.240um
paint li
box values 3.725um 100.460um 4.015um 100.750um
paint li
box values 3.755um 100.460um 3.985um 100.750um
paint m1
box values 56.215um 100.460um 56.505um 100.750um
paint li
box values 56.245um 100.460um 56.475um 100.750um
paint m1
box values 2.490um 122.040um 57.740um 122.330um
paint psd
box values 2.490um 147.010um 57.740um 147.300um
paint psd
box values 2.490um 122.040um 2.780um 147.300um
paint psd
box values 57.450um 122.040um 57.740um 147.300um
paint psd
box values 2.550um 122.100um 57.680um 122.270um
paint li
box values 2.550um 147.070um 57.680um 147.240um
paint li
box values 2.550um 122.100um 2.720um 147.240um
paint li
box values 57.510um 122.100um 57.680um 147.240um
paint li
box values 2.490um 122.040um 2.780um 122.330um
paint li
box values 2.520um 122.040um 2.750um 122.330um
paint m1
box values 57.450um 122.040um 57.740um 122.330um
paint li
box values 57.480um 122.040um 57.710um 122.330um
paint m1
box values 4.425um 86.955um 55.805um 87.245um
paint mvnsd
box values 4.485um 87.015um 55.745um 87.185um
paint li
box values 3.725um 109.235um 56.505um 109.525um
paint mvpsd
box values 3.785um 109.295um 56.445um 109.465um
paint li
box values 7.465um 10.385um 7.965um 13.340um
paint m4
box values 7.465um 12.840um 7.965um 13.340um
paint m3
box values 8.315um 2.840um 8.715um 6.730um
paint m3
box values 15.935um 10.865um 16.195um 12.790um
paint m1
box values 15.935um 12.470um 16.195um 12.790um
paint m1
box values 15.555um 3.800um 15.785um 6.630um
paint m1
box values 15.540um 3.800um 15.800um 4.120um
paint m1
box values 16.345um 3.800um 16.575um 6.630um
paint m1
box values 16.330um 3.800um 16.590um 4.120um
paint m1
box values 17.975um 10.865um 18.235um 12.790um
paint m1
box values 17.975um 12.470um 18.235um 12.790um
paint m1
box values 18.765um 10.865um 19.025um 12.790um
paint m1
box values 18.765um 12.470um 19.025um 12.790um
paint m1
box values 17.595um 4.260um 17.825um 6.630um
paint m1
box values 17.580um 4.260um 17.840um 4.580um
paint m1
box values 18.385um 3.340um 18.615um 6.630um
paint m1
box values 18.370um 3.340um 18.630um 3.660um
paint m1
box values 19.175um 4.260um 19.405um 6.630um
paint m1
box values 19.160um 4.260um 19.420um 4.580um
paint m1
box values 20.805um 10.865um 21.065um 13.250um
paint m1
box values 20.805um 12.930um 21.065um 13.250um
paint m1
box values 20.425um 4.720um 20.655um 6.630um
paint m1
box values 20.410um 4.720um 20.670um 5.040um
paint m1
box values 21.215um 3.340um 21.445um 6.630um
paint m1
box values 21.200um 3.340um 21.460um 3.660um
paint m1
box values 25.975um 10.640um 26.235um 12.790um
paint m1
box values 25.975um 12.470um 26.235um 12.790um
paint m1
box values 25.595um 4.260um 25.825um 6.450um
paint m1
box values 25.580um 4.260um 25.840um 4.580um
paint m1
box values 26.385um 2.880um 26.615um 6.450um
paint m1
box values 26.370um 2.880um 26.630um 3.200um
paint m1
box values 27.655um 8.640um 27.915um 13.250um
paint m1
box values 27.655um 12.930um 27.915um 13.250um
paint m1
box values 27.275um 4.720um 27.505um 6.450um
paint m1
box values 27.260um 4.720um 27.520um 5.040um
paint m1
box values 28.065um 2.880um 28.295um 6.450um
paint m1
box values 28.050um 2.880um 28.310um 3.200um
paint m1
box values 32.315um 8.640um 32.575um 13.250um
paint m1
box values 32.315um 12.930um 32.575um 13.250um
paint m1
box values 32.725um 4.720um 32.955um 6.450um
paint m1
box values 32.710um 4.720um 32.970um 5.040um
paint m1
box values 31.935um 2.880um 32.165um 6.450um
paint m1
box values 31.920um 2.880um 32.180um 3.200um
paint m1
box values 33.995um 10.640um 34.255um 12.790um
paint m1
box values 33.995um 12.470um 34.255um 12.790um
paint m1
box values 34.405um 4.260um 34.635um 6.450um
paint m1
box values 34.390um 4.260um 34.650um 4.580um
paint m1
box values 33.615um 2.880um 33.845um 6.450um
paint m1
box values 33.600um 2.880um 33.860um 3.200um
paint m1
box values 39.165um 10.865um 39.425um 13.250um
paint m1
box values 39.165um 12.930um 39.425um 13.250um
paint m1
box values 39.575um 4.720um 39.805um 6.630um
paint m1
box values 39.560um 4.720um 39.820um 5.040um
paint m1
box values 38.785um 3.340um 39.015um 6.630um
paint m1
box values 38.770um 3.340um 39.030um 3.660um
paint m1
box values 41.995um 10.865um 42.255um 12.790um
paint m1
box values 41.995um 12.470um 42.255um 12.790um
paint m1
box values 41.205um 10.865um 41.465um 12.790um
paint m1
box values 41.205um 12.470um 41.465um 12.790um
paint m1
box values 42.405um 4.260um 42.635um 6.630um
paint m1
box values 42.390um 4.260um 42.650um 4.580um
paint m1
box values 41.615um 3.340um 41.845um 6.630um
paint m1
box values 41.600um 3.340um 41.860um 3.660um
paint m1
box values 40.825um 4.260um 41.055um 6.630um
paint m1
box values 40.810um 4.260um 41.070um 4.580um
paint m1
box values 44.035um 10.865um 44.295um 12.790um
paint m1
box values 44.035um 12.470um 44.295um 12.790um
paint m1
box values 44.445um 3.800um 44.675um 6.630um
paint m1
box values 44.430um 3.800um 44.690um 4.120um
paint m1
box values 43.655um 3.800um 43.885um 6.630um
paint m1
box values 43.640um 3.800um 43.900um 4.120um
paint m1
box values 52.265um 10.385um 52.765um 13.340um
paint m4
box values 52.265um 12.840um 52.765um 13.340um
paint m3
box values 51.515um 2.840um 51.915um 6.730um
paint m3
box values 8.985um 22.585um 9.245um 25.170um
paint m1
box values 8.985um 24.850um 9.245um 25.170um
paint m1
box values 10.275um 22.585um 10.535um 25.170um
paint m1
box values 10.275um 24.850um 10.535um 25.170um
paint m1
box values 11.565um 22.585um 11.825um 25.170um
paint m1
box values 11.565um 24.850um 11.825um 25.170um
paint m1
box values 12.855um 22.585um 13.115um 25.170um
paint m1
box values 12.855um 24.850um 13.115um 25.170um
paint m1
box values 14.145um 22.585um 14.405um 25.170um
paint m1
box values 14.145um 24.850um 14.405um 25.170um
paint m1
box values 15.435um 22.585um 15.695um 25.170um
paint m1
box values 15.435um 24.850um 15.695um 25.170um
paint m1
box values 8.355um 14.650um 8.585um 17.020um
paint m1
box values 8.340um 14.650um 8.600um 14.970um
paint m1
box values 9.645um 14.190um 9.875um 17.020um
paint m1
box values 9.630um 14.190um 9.890um 14.510um
paint m1
box values 10.935um 14.650um 11.165um 17.020um
paint m1
box values 10.920um 14.650um 11.180um 14.970um
paint m1
box values 12.225um 14.190um 12.455um 17.020um
paint m1
box values 12.210um 14.190um 12.470um 14.510um
paint m1
box values 13.515um 14.650um 13.745um 17.020um
paint m1
box values 13.500um 14.650um 13.760um 14.970um
paint m1
box values 14.805um 14.190um 15.035um 17.020um
paint m1
box values 14.790um 14.190um 15.050um 14.510um
paint m1
box values 16.095um 14.650um 16.325um 17.020um
paint m1
box values 16.080um 14.650um 16.340um 14.970um
paint m1
box values 17.725um 19.255um 17.985um 24.250um
paint m1
box values 17.725um 23.930um 17.985um 24.250um
paint m1
box values 17.345um 15.110um 17.575um 17.020um
paint m1
box values 17.330um 15.110um 17.590um 15.430um
paint m1
box values 18.135um 14.650um 18.365um 17.020um
paint m1
box values 18.120um 14.650um 18.380um 14.970um
paint m1
box values 22.895um 18.030um 23.155um 24.250um
paint m1
box values 22.895um 23.930um 23.155um 24.250um
paint m1
box values 22.515um 15.110um 22.745um 16.840um
paint m1
box values 22.500um 15.110um 22.760um 15.430um
paint m1
box values 23.305um 14.650um 23.535um 16.840um
paint m1
box values 23.290um 14.650um 23.550um 14.970um
paint m1
box values 24.825um 22.360um 25.085um 24.710um
paint m1
box values 24.825um 24.390um 25.085um 24.710um
paint m1
box values 26.115um 22.360um 26.375um 24.710um
paint m1
box values 26.115um 24.390um 26.375um 24.710um
paint m1
box values 27.405um 22.360um 27.665um 24.710um
paint m1
box values 27.405um 24.390um 27.665um 24.710um
paint m1
box values 24.195um 14.650um 24.425um 16.840um
paint m1
box values 24.180um 14.650um 24.440um 14.970um
paint m1
box values 25.485um 13.730um 25.715um 16.840um
paint m1
box values 25.470um 13.730um 25.730um 14.050um
paint m1
box values 26.775um 14.650um 27.005um 16.840um
paint m1
box values 26.760um 14.650um 27.020um 14.970um
paint m1
box values 28.065um 13.730um 28.295um 16.840um
paint m1
box values 28.050um 13.730um 28.310um 14.050um
paint m1
box values 35.145um 22.360um 35.405um 24.710um
paint m1
box values 35.145um 24.390um 35.405um 24.710um
paint m1
box values 33.855um 22.360um 34.115um 24.710um
paint m1
box values 33.855um 24.390um 34.115um 24.710um
paint m1
box values 32.565um 22.360um 32.825um 24.710um
paint m1
box values 32.565um 24.390um 32.825um 24.710um
paint m1
box values 35.805um 14.650um 36.035um 16.840um
paint m1
box values 35.790um 14.650um 36.050um 14.970um
paint m1
box values 34.515um 13.730um 34.745um 16.840um
paint m1
box values 34.500um 13.730um 34.760um 14.050um
paint m1
box values 33.225um 14.650um 33.455um 16.840um
paint m1
box values 33.210um 14.650um 33.470um 14.970um
paint m1
box values 31.935um 13.730um 32.165um 16.840um
paint m1
box values 31.920um 13.730um 32.180um 14.050um
paint m1
box values 37.075um 18.030um 37.335um 24.250um
paint m1
box values 37.075um 23.930um 37.335um 24.250um
paint m1
box values 37.485um 15.110um 37.715um 16.840um
paint m1
box values 37.470um 15.110um 37.730um 15.430um
paint m1
box values 36.695um 14.650um 36.925um 16.840um
paint m1
box values 36.680um 14.650um 36.940um 14.970um
paint m1
box values 42.245um 19.255um 42.505um 24.250um
paint m1
box values 42.245um 23.930um 42.505um 24.250um
paint m1
box values 42.655um 15.110um 42.885um 17.020um
paint m1
box values 42.640um 15.110um 42.900um 15.430um
paint m1
box values 41.865um 14.650um 42.095um 17.020um
paint m1
box values 41.850um 14.650um 42.110um 14.970um
paint m1
box values 50.985um 22.585um 51.245um 25.170um
paint m1
box values 50.985um 24.850um 51.245um 25.170um
paint m1
box values 49.695um 22.585um 49.955um 25.170um
paint m1
box values 49.695um 24.850um 49.955um 25.170um
paint m1
box values 48.405um 22.585um 48.665um 25.170um
paint m1
box values 48.405um 24.850um 48.665um 25.170um
paint m1
box values 47.115um 22.585um 47.375um 25.170um
paint m1
box values 47.115um 24.850um 47.375um 25.170um
paint m1
box values 45.825um 22.585um 46.085um 25.170um
paint m1
box values 45.825um 24.850um 46.085um 25.170um
paint m1
box values 44.535um 22.585um 44.795um 25.170um
paint m1
box values 44.535um 24.850um 44.795um 25.170um
paint m1
box values 51.645um 14.650um 51.875um 17.020um
paint m1
box values 51.630um 14.650um 51.890um 14.970um
paint m1
box values 50.355um 14.190um 50.585um 17.020um
paint m1
box values 50.340um 14.190um 50.600um 14.510um
paint m1
box values 49.065um 14.650um 49.295um 17.020um
paint m1
box values 49.050um 14.650um 49.310um 14.970um
paint m1
box values 47.775um 14.190um 48.005um 17.020um
paint m1
box values 47.760um 14.190um 48.020um 14.510um
paint m1
box values 46.485um 14.650um 46.715um 17.020um
paint m1
box values 46.470um 14.650um 46.730um 14.970um
paint m1
box values 45.195um 14.190um 45.425um 17.020um
paint m1
box values 45.180um 14.190um 45.440um 14.510um
paint m1
box values 43.905um 14.650um 44.135um 17.020um
paint m1
box values 43.890um 14.650um 44.150um 14.970um
paint m1
box values 14.255um 33.175um 14.515um 35.760um
paint m1
box values 14.255um 35.440um 14.515um 35.760um
paint m1
box values 15.045um 33.175um 15.305um 35.760um
paint m1
box values 15.045um 35.440um 15.305um 35.760um
paint m1
box values 13.875um 25.650um 14.105um 28.940um
paint m1
box values 13.860um 25.650um 14.120um 25.970um
paint m1
box values 14.665um 26.570um 14.895um 28.940um
paint m1
box values 14.650um 26.570um 14.910um 26.890um
paint m1
box values 15.455um 25.650um 15.685um 28.940um
paint m1
box values 15.440um 25.650um 15.700um 25.970um
paint m1
box values 17.085um 31.175um 17.345um 35.760um
paint m1
box values 17.085um 35.440um 17.345um 35.760um
paint m1
box values 16.705um 27.030um 16.935um 28.940um
paint m1
box values 16.690um 27.030um 16.950um 27.350um
paint m1
box values 17.495um 26.110um 17.725um 28.940um
paint m1
box values 17.480um 26.110um 17.740um 26.430um
paint m1
box values 19.125um 31.175um 19.385um 35.300um
paint m1
box values 19.125um 34.980um 19.385um 35.300um
paint m1
box values 18.745um 27.030um 18.975um 28.940um
paint m1
box values 18.730um 27.030um 18.990um 27.350um
paint m1
box values 19.535um 26.110um 19.765um 28.940um
paint m1
box values 19.520um 26.110um 19.780um 26.430um
paint m1
box values 24.295um 32.950um 24.555um 35.760um
paint m1
box values 24.295um 35.440um 24.555um 35.760um
paint m1
box values 23.915um 26.110um 24.145um 28.760um
paint m1
box values 23.900um 26.110um 24.160um 26.430um
paint m1
box values 24.705um 26.570um 24.935um 28.760um
paint m1
box values 24.690um 26.570um 24.950um 26.890um
paint m1
box values 25.975um 29.950um 26.235um 35.760um
paint m1
box values 25.975um 35.440um 26.235um 35.760um
paint m1
box values 25.595um 27.030um 25.825um 28.760um
paint m1
box values 25.580um 27.030um 25.840um 27.350um
paint m1
box values 26.385um 27.030um 26.615um 28.760um
paint m1
box values 26.370um 27.030um 26.630um 27.350um
paint m1
box values 27.655um 29.950um 27.915um 35.300um
paint m1
box values 27.655um 34.980um 27.915um 35.300um
paint m1
box values 27.275um 27.030um 27.505um 28.760um
paint m1
box values 27.260um 27.030um 27.520um 27.350um
paint m1
box values 28.065um 25.650um 28.295um 28.760um
paint m1
box values 28.050um 25.650um 28.310um 25.970um
paint m1
box values 32.315um 29.950um 32.575um 34.840um
paint m1
box values 32.315um 34.520um 32.575um 34.840um
paint m1
box values 32.725um 27.030um 32.955um 28.760um
paint m1
box values 32.710um 27.030um 32.970um 27.350um
paint m1
box values 31.935um 25.650um 32.165um 28.760um
paint m1
box values 31.920um 25.650um 32.180um 25.970um
paint m1
box values 33.995um 29.950um 34.255um 35.760um
paint m1
box values 33.995um 35.440um 34.255um 35.760um
paint m1
box values 34.405um 27.030um 34.635um 28.760um
paint m1
box values 34.390um 27.030um 34.650um 27.350um
paint m1
box values 33.615um 27.030um 33.845um 28.760um
paint m1
box values 33.600um 27.030um 33.860um 27.350um
paint m1
box values 35.675um 32.950um 35.935um 35.760um
paint m1
box values 35.675um 35.440um 35.935um 35.760um
paint m1
box values 36.085um 26.110um 36.315um 28.760um
paint m1
box values 36.070um 26.110um 36.330um 26.430um
paint m1
box values 35.295um 26.570um 35.525um 28.760um
paint m1
box values 35.280um 26.570um 35.540um 26.890um
paint m1
box values 40.845um 31.175um 41.105um 34.840um
paint m1
box values 40.845um 34.520um 41.105um 34.840um
paint m1
box values 41.255um 27.030um 41.485um 28.940um
paint m1
box values 41.240um 27.030um 41.500um 27.350um
paint m1
box values 40.465um 26.110um 40.695um 28.940um
paint m1
box values 40.450um 26.110um 40.710um 26.430um
paint m1
box values 42.885um 31.175um 43.145um 35.760um
paint m1
box values 42.885um 35.440um 43.145um 35.760um
paint m1
box values 43.295um 27.030um 43.525um 28.940um
paint m1
box values 43.280um 27.030um 43.540um 27.350um
paint m1
box values 42.505um 26.110um 42.735um 28.940um
paint m1
box values 42.490um 26.110um 42.750um 26.430um
paint m1
box values 45.715um 33.175um 45.975um 35.760um
paint m1
box values 45.715um 35.440um 45.975um 35.760um
paint m1
box values 44.925um 33.175um 45.185um 35.760um
paint m1
box values 44.925um 35.440um 45.185um 35.760um
paint m1
box values 46.125um 25.650um 46.355um 28.940um
paint m1
box values 46.110um 25.650um 46.370um 25.970um
paint m1
box values 45.335um 26.570um 45.565um 28.940um
paint m1
box values 45.320um 26.570um 45.580um 26.890um
paint m1
box values 44.545um 25.650um 44.775um 28.940um
paint m1
box values 44.530um 25.650um 44.790um 25.970um
paint m1
box values 20.875um 39.960um 21.135um 42.740um
paint m1
box values 20.875um 42.420um 21.135um 42.740um
paint m1
box values 20.245um 37.160um 20.475um 39.350um
paint m1
box values 20.230um 37.160um 20.490um 37.480um
paint m1
box values 21.535um 37.620um 21.765um 39.350um
paint m1
box values 21.520um 37.620um 21.780um 37.940um
paint m1
box values 25.785um 40.170um 26.045um 43.200um
paint m1
box values 25.785um 42.880um 26.045um 43.200um
paint m1
box values 25.405um 36.240um 25.635um 39.350um
paint m1
box values 25.390um 36.240um 25.650um 36.560um
paint m1
box values 26.195um 36.240um 26.425um 39.350um
paint m1
box values 26.180um 36.240um 26.440um 36.560um
paint m1
box values 27.465um 40.170um 27.725um 41.820um
paint m1
box values 27.465um 41.500um 27.725um 41.820um
paint m1
box values 27.085um 37.160um 27.315um 39.350um
paint m1
box values 27.070um 37.160um 27.330um 37.480um
paint m1
box values 27.875um 36.240um 28.105um 39.350um
paint m1
box values 27.860um 36.240um 28.120um 36.560um
paint m1
box values 29.145um 40.170um 29.405um 42.280um
paint m1
box values 29.145um 41.960um 29.405um 42.280um
paint m1
box values 28.765um 36.700um 28.995um 39.350um
paint m1
box values 28.750um 36.700um 29.010um 37.020um
paint m1
box values 29.555um 36.240um 29.785um 39.350um
paint m1
box values 29.540um 36.240um 29.800um 36.560um
paint m1
box values 30.825um 40.170um 31.085um 42.280um
paint m1
box values 30.825um 41.960um 31.085um 42.280um
paint m1
box values 31.235um 36.700um 31.465um 39.350um
paint m1
box values 31.220um 36.700um 31.480um 37.020um
paint m1
box values 30.445um 36.240um 30.675um 39.350um
paint m1
box values 30.430um 36.240um 30.690um 36.560um
paint m1
box values 32.505um 40.170um 32.765um 41.820um
paint m1
box values 32.505um 41.500um 32.765um 41.820um
paint m1
box values 32.915um 37.160um 33.145um 39.350um
paint m1
box values 32.900um 37.160um 33.160um 37.480um
paint m1
box values 32.125um 36.240um 32.355um 39.350um
paint m1
box values 32.110um 36.240um 32.370um 36.560um
paint m1
box values 34.185um 40.170um 34.445um 43.200um
paint m1
box values 34.185um 42.880um 34.445um 43.200um
paint m1
box values 34.595um 36.240um 34.825um 39.350um
paint m1
box values 34.580um 36.240um 34.840um 36.560um
paint m1
box values 33.805um 36.240um 34.035um 39.350um
paint m1
box values 33.790um 36.240um 34.050um 36.560um
paint m1
box values 39.095um 39.960um 39.355um 42.740um
paint m1
box values 39.095um 42.420um 39.355um 42.740um
paint m1
box values 39.755um 36.700um 39.985um 39.350um
paint m1
box values 39.740um 36.700um 40.000um 37.020um
paint m1
box values 38.465um 37.620um 38.695um 39.350um
paint m1
box values 38.450um 37.620um 38.710um 37.940um
paint m1
box values 18.955um 47.625um 19.215um 52.050um
paint m1
box values 18.955um 51.730um 19.215um 52.050um
paint m1
box values 18.325um 44.600um 18.555um 46.970um
paint m1
box values 18.310um 44.600um 18.570um 44.920um
paint m1
box values 19.615um 45.060um 19.845um 46.970um
paint m1
box values 19.600um 45.060um 19.860um 45.380um
paint m1
box values 24.885um 49.005um 25.145um 51.590um
paint m1
box values 24.885um 51.270um 25.145um 51.590um
paint m1
box values 24.505um 43.680um 24.735um 46.970um
paint m1
box values 24.490um 43.680um 24.750um 44.000um
paint m1
box values 25.295um 43.680um 25.525um 46.970um
paint m1
box values 25.280um 43.680um 25.540um 44.000um
paint m1
box values 26.925um 49.005um 27.185um 50.670um
paint m1
box values 26.925um 50.350um 27.185um 50.670um
paint m1
box values 26.545um 44.600um 26.775um 46.970um
paint m1
box values 26.530um 44.600um 26.790um 44.920um
paint m1
box values 27.335um 43.680um 27.565um 46.970um
paint m1
box values 27.320um 43.680um 27.580um 44.000um
paint m1
box values 28.965um 49.005um 29.225um 51.130um
paint m1
box values 28.965um 50.810um 29.225um 51.130um
paint m1
box values 28.585um 44.140um 28.815um 46.970um
paint m1
box values 28.570um 44.140um 28.830um 44.460um
paint m1
box values 29.375um 43.680um 29.605um 46.970um
paint m1
box values 29.360um 43.680um 29.620um 44.000um
paint m1
box values 31.005um 49.005um 31.265um 51.130um
paint m1
box values 31.005um 50.810um 31.265um 51.130um
paint m1
box values 31.415um 44.140um 31.645um 46.970um
paint m1
box values 31.400um 44.140um 31.660um 44.460um
paint m1
box values 30.625um 43.680um 30.855um 46.970um
paint m1
box values 30.610um 43.680um 30.870um 44.000um
paint m1
box values 33.045um 49.005um 33.305um 50.670um
paint m1
box values 33.045um 50.350um 33.305um 50.670um
paint m1
box values 33.455um 44.600um 33.685um 46.970um
paint m1
box values 33.440um 44.600um 33.700um 44.920um
paint m1
box values 32.665um 43.680um 32.895um 46.970um
paint m1
box values 32.650um 43.680um 32.910um 44.000um
paint m1
box values 35.085um 49.005um 35.345um 51.590um
paint m1
box values 35.085um 51.270um 35.345um 51.590um
paint m1
box values 35.495um 43.680um 35.725um 46.970um
paint m1
box values 35.480um 43.680um 35.740um 44.000um
paint m1
box values 34.705um 43.680um 34.935um 46.970um
paint m1
box values 34.690um 43.680um 34.950um 44.000um
paint m1
box values 41.015um 47.625um 41.275um 52.050um
paint m1
box values 41.015um 51.730um 41.275um 52.050um
paint m1
box values 41.675um 44.140um 41.905um 46.970um
paint m1
box values 41.660um 44.140um 41.920um 44.460um
paint m1
box values 40.385um 45.060um 40.615um 46.970um
paint m1
box values 40.370um 45.060um 40.630um 45.380um
paint m1
box values 7.195um 62.210um 7.455um 64.320um
paint m1
box values 7.195um 64.000um 7.455um 64.320um
paint m1
box values 5.065um 53.450um 5.295um 57.020um
paint m1
box values 5.050um 53.450um 5.310um 53.770um
paint m1
box values 9.355um 52.530um 9.585um 57.020um
paint m1
box values 9.340um 52.530um 9.600um 52.850um
paint m1
box values 10.875um 59.210um 11.135um 65.240um
paint m1
box values 10.875um 64.920um 11.135um 65.240um
paint m1
box values 10.245um 53.910um 10.475um 57.020um
paint m1
box values 10.230um 53.910um 10.490um 54.230um
paint m1
box values 11.535um 52.530um 11.765um 57.020um
paint m1
box values 11.520um 52.530um 11.780um 52.850um
paint m1
box values 17.535um 62.210um 17.795um 65.700um
paint m1
box values 17.535um 65.380um 17.795um 65.700um
paint m1
box values 15.405um 52.530um 15.635um 57.020um
paint m1
box values 15.390um 52.530um 15.650um 52.850um
paint m1
box values 19.695um 52.530um 19.925um 57.020um
paint m1
box values 19.680um 52.530um 19.940um 52.850um
paint m1
box values 22.715um 62.210um 22.975um 64.320um
paint m1
box values 22.715um 64.000um 22.975um 64.320um
paint m1
box values 20.585um 55.290um 20.815um 57.020um
paint m1
box values 20.570um 55.290um 20.830um 55.610um
paint m1
box values 24.875um 52.530um 25.105um 57.020um
paint m1
box values 24.860um 52.530um 25.120um 52.850um
paint m1
box values 27.895um 60.960um 28.155um 64.320um
paint m1
box values 27.895um 64.000um 28.155um 64.320um
paint m1
box values 25.765um 54.830um 25.995um 57.020um
paint m1
box values 25.750um 54.830um 26.010um 55.150um
paint m1
box values 30.055um 52.530um 30.285um 57.020um
paint m1
box values 30.040um 52.530um 30.300um 52.850um
paint m1
box values 33.075um 60.960um 33.335um 64.320um
paint m1
box values 33.075um 64.000um 33.335um 64.320um
paint m1
box values 35.235um 54.830um 35.465um 57.020um
paint m1
box values 35.220um 54.830um 35.480um 55.150um
paint m1
box values 30.945um 52.530um 31.175um 57.020um
paint m1
box values 30.930um 52.530um 31.190um 52.850um
paint m1
box values 38.255um 62.210um 38.515um 64.320um
paint m1
box values 38.255um 64.000um 38.515um 64.320um
paint m1
box values 40.415um 52.990um 40.645um 57.020um
paint m1
box values 40.400um 52.990um 40.660um 53.310um
paint m1
box values 36.125um 52.530um 36.355um 57.020um
paint m1
box values 36.110um 52.530um 36.370um 52.850um
paint m1
box values 43.435um 62.210um 43.695um 65.700um
paint m1
box values 43.435um 65.380um 43.695um 65.700um
paint m1
box values 45.595um 52.530um 45.825um 57.020um
paint m1
box values 45.580um 52.530um 45.840um 52.850um
paint m1
box values 41.305um 52.530um 41.535um 57.020um
paint m1
box values 41.290um 52.530um 41.550um 52.850um
paint m1
box values 50.595um 61.210um 50.855um 63.860um
paint m1
box values 50.595um 63.540um 50.855um 63.860um
paint m1
box values 49.465um 54.830um 49.695um 57.020um
paint m1
box values 49.450um 54.830um 49.710um 55.150um
paint m1
box values 51.755um 53.450um 51.985um 57.020um
paint m1
box values 51.740um 53.450um 52.000um 53.770um
paint m1
box values 53.775um 61.210um 54.035um 64.780um
paint m1
box values 53.775um 64.460um 54.035um 64.780um
paint m1
box values 52.645um 54.370um 52.875um 57.020um
paint m1
box values 52.630um 54.370um 52.890um 54.690um
paint m1
box values 54.935um 53.450um 55.165um 57.020um
paint m1
box values 54.920um 53.450um 55.180um 53.770um
paint m1
box values 18.095um 74.625um 18.355um 76.750um
paint m1
box values 18.095um 76.430um 18.355um 76.750um
paint m1
box values 17.465um 66.640um 17.695um 70.390um
paint m1
box values 17.450um 66.640um 17.710um 66.960um
paint m1
box values 18.755um 67.560um 18.985um 70.390um
paint m1
box values 18.740um 67.560um 19.000um 67.880um
paint m1
box values 20.635um 74.625um 20.895um 76.750um
paint m1
box values 20.635um 76.430um 20.895um 76.750um
paint m1
box values 20.005um 67.100um 20.235um 70.390um
paint m1
box values 19.990um 67.100um 20.250um 67.420um
paint m1
box values 21.295um 67.560um 21.525um 70.390um
paint m1
box values 21.280um 67.560um 21.540um 67.880um
paint m1
box values 23.175um 72.625um 23.435um 76.750um
paint m1
box values 23.175um 76.430um 23.435um 76.750um
paint m1
box values 22.545um 68.020um 22.775um 70.390um
paint m1
box values 22.530um 68.020um 22.790um 68.340um
paint m1
box values 23.835um 67.560um 24.065um 70.390um
paint m1
box values 23.820um 67.560um 24.080um 67.880um
paint m1
box values 25.715um 72.625um 25.975um 76.750um
paint m1
box values 25.715um 76.430um 25.975um 76.750um
paint m1
box values 25.085um 68.480um 25.315um 70.390um
paint m1
box values 25.070um 68.480um 25.330um 68.800um
paint m1
box values 26.375um 67.560um 26.605um 70.390um
paint m1
box values 26.360um 67.560um 26.620um 67.880um
paint m1
box values 28.255um 74.625um 28.515um 76.290um
paint m1
box values 28.255um 75.970um 28.515um 76.290um
paint m1
box values 27.625um 66.180um 27.855um 70.390um
paint m1
box values 27.610um 66.180um 27.870um 66.500um
paint m1
box values 28.915um 68.020um 29.145um 70.390um
paint m1
box values 28.900um 68.020um 29.160um 68.340um
paint m1
box values 30.795um 74.625um 31.055um 76.290um
paint m1
box values 30.795um 75.970um 31.055um 76.290um
paint m1
box values 30.165um 66.180um 30.395um 70.390um
paint m1
box values 30.150um 66.180um 30.410um 66.500um
paint m1
box values 31.455um 68.480um 31.685um 70.390um
paint m1
box values 31.440um 68.480um 31.700um 68.800um
paint m1
box values 34.835um 74.625um 35.095um 76.290um
paint m1
box values 34.835um 75.970um 35.095um 76.290um
paint m1
box values 32.705um 68.480um 32.935um 70.390um
paint m1
box values 32.690um 68.480um 32.950um 68.800um
paint m1
box values 36.995um 67.560um 37.225um 70.390um
paint m1
box values 36.980um 67.560um 37.240um 67.880um
paint m1
box values 40.375um 74.625um 40.635um 76.290um
paint m1
box values 40.375um 75.970um 40.635um 76.290um
paint m1
box values 38.245um 68.020um 38.475um 70.390um
paint m1
box values 38.230um 68.020um 38.490um 68.340um
paint m1
box values 42.535um 67.560um 42.765um 70.390um
paint m1
box values 42.520um 67.560um 42.780um 67.880um
paint m1
box values 7.555um 85.295um 7.815um 86.630um
paint m1
box values 7.555um 86.310um 7.815um 86.630um
paint m1
box values 5.425um 77.230um 5.655um 80.060um
paint m1
box values 5.410um 77.230um 5.670um 77.550um
paint m1
box values 9.715um 77.230um 9.945um 80.060um
paint m1
box values 9.700um 77.230um 9.960um 77.550um
paint m1
box values 13.095um 85.295um 13.355um 86.170um
paint m1
box values 13.095um 85.850um 13.355um 86.170um
paint m1
box values 17.385um 85.295um 17.645um 86.170um
paint m1
box values 17.385um 85.850um 17.645um 86.170um
paint m1
box values 10.965um 77.690um 11.195um 80.060um
paint m1
box values 10.950um 77.690um 11.210um 78.010um
paint m1
box values 15.255um 77.230um 15.485um 80.060um
paint m1
box values 15.240um 77.230um 15.500um 77.550um
paint m1
box values 19.545um 77.690um 19.775um 80.060um
paint m1
box values 19.530um 77.690um 19.790um 78.010um
paint m1
box values 22.925um 85.295um 23.185um 86.170um
paint m1
box values 22.925um 85.850um 23.185um 86.170um
paint m1
box values 27.215um 85.295um 27.475um 86.170um
paint m1
box values 27.215um 85.850um 27.475um 86.170um
paint m1
box values 20.795um 78.150um 21.025um 80.060um
paint m1
box values 20.780um 78.150um 21.040um 78.470um
paint m1
box values 25.085um 77.230um 25.315um 80.060um
paint m1
box values 25.070um 77.230um 25.330um 77.550um
paint m1
box values 29.375um 78.150um 29.605um 80.060um
paint m1
box values 29.360um 78.150um 29.620um 78.470um
paint m1
box values 32.755um 85.295um 33.015um 86.170um
paint m1
box values 32.755um 85.850um 33.015um 86.170um
paint m1
box values 37.045um 85.295um 37.305um 86.170um
paint m1
box values 37.045um 85.850um 37.305um 86.170um
paint m1
box values 30.625um 77.690um 30.855um 80.060um
paint m1
box values 30.610um 77.690um 30.870um 78.010um
paint m1
box values 34.915um 77.230um 35.145um 80.060um
paint m1
box values 34.900um 77.230um 35.160um 77.550um
paint m1
box values 39.205um 77.690um 39.435um 80.060um
paint m1
box values 39.190um 77.690um 39.450um 78.010um
paint m1
box values 42.585um 85.295um 42.845um 86.170um
paint m1
box values 42.585um 85.850um 42.845um 86.170um
paint m1
box values 46.875um 85.295um 47.135um 86.170um
paint m1
box values 46.875um 85.850um 47.135um 86.170um
paint m1
box values 40.455um 78.150um 40.685um 80.060um
paint m1
box values 40.440um 78.150um 40.700um 78.470um
paint m1
box values 44.745um 77.230um 44.975um 80.060um
paint m1
box values 44.730um 77.230um 44.990um 77.550um
paint m1
box values 49.035um 78.150um 49.265um 80.060um
paint m1
box values 49.020um 78.150um 49.280um 78.470um
paint m1
box values 52.415um 85.295um 52.675um 86.630um
paint m1
box values 52.415um 86.310um 52.675um 86.630um
paint m1
box values 50.285um 77.230um 50.515um 80.060um
paint m1
box values 50.270um 77.230um 50.530um 77.550um
paint m1
box values 54.575um 77.230um 54.805um 80.060um
paint m1
box values 54.560um 77.230um 54.820um 77.550um
paint m1
box values 7.555um 94.385um 7.815um 96.510um
paint m1
box values 7.555um 96.190um 7.815um 96.510um
paint m1
box values 5.425um 87.110um 5.655um 89.150um
paint m1
box values 5.410um 87.110um 5.670um 87.430um
paint m1
box values 9.715um 87.110um 9.945um 89.150um
paint m1
box values 9.700um 87.110um 9.960um 87.430um
paint m1
box values 13.095um 94.385um 13.355um 96.050um
paint m1
box values 13.095um 95.730um 13.355um 96.050um
paint m1
box values 17.385um 94.385um 17.645um 96.050um
paint m1
box values 17.385um 95.730um 17.645um 96.050um
paint m1
box values 10.965um 88.030um 11.195um 89.150um
paint m1
box values 10.950um 88.030um 11.210um 88.350um
paint m1
box values 15.255um 87.110um 15.485um 89.150um
paint m1
box values 15.240um 87.110um 15.500um 87.430um
paint m1
box values 19.545um 88.030um 19.775um 89.150um
paint m1
box values 19.530um 88.030um 19.790um 88.350um
paint m1
box values 22.925um 94.385um 23.185um 96.050um
paint m1
box values 22.925um 95.730um 23.185um 96.050um
paint m1
box values 27.215um 94.385um 27.475um 96.050um
paint m1
box values 27.215um 95.730um 27.475um 96.050um
paint m1
box values 20.795um 87.570um 21.025um 89.150um
paint m1
box values 20.780um 87.570um 21.040um 87.890um
paint m1
box values 25.085um 87.110um 25.315um 89.150um
paint m1
box values 25.070um 87.110um 25.330um 87.430um
paint m1
box values 29.375um 87.570um 29.605um 89.150um
paint m1
box values 29.360um 87.570um 29.620um 87.890um
paint m1
box values 32.755um 94.385um 33.015um 96.050um
paint m1
box values 32.755um 95.730um 33.015um 96.050um
paint m1
box values 37.045um 94.385um 37.305um 96.050um
paint m1
box values 37.045um 95.730um 37.305um 96.050um
paint m1
box values 30.625um 88.030um 30.855um 89.150um
paint m1
box values 30.610um 88.030um 30.870um 88.350um
paint m1
box values 34.915um 87.110um 35.145um 89.150um
paint m1
box values 34.900um 87.110um 35.160um 87.430um
paint m1
box values 39.205um 88.030um 39.435um 89.150um
paint m1
box values 39.190um 88.030um 39.450um 88.350um
paint m1
box values 42.585um 94.385um 42.845um 96.050um
paint m1
box values 42.585um 95.730um 42.845um 96.050um
paint m1
box values 46.875um 94.385um 47.135um 96.050um
paint m1
box values 46.875um 95.730um 47.135um 96.050um
paint m1
box values 40.455um 87.570um 40.685um 89.150um
paint m1
box values 40.440um 87.570um 40.700um 87.890um
paint m1
box values 44.745um 87.110um 44.975um 89.150um
paint m1
box values 44.730um 87.110um 44.990um 87.430um
paint m1
box values 49.035um 87.570um 49.265um 89.150um
paint m1
box values 49.020um 87.570um 49.280um 87.890um
paint m1
box values 52.415um 94.385um 52.675um 96.510um
paint m1
box values 52.415um 96.190um 52.675um 96.510um
paint m1
box values 50.285um 87.110um 50.515um 89.150um
paint m1
box values 50.270um 87.110um 50.530um 87.430um
paint m1
box values 54.575um 87.110um 54.805um 89.150um
paint m1
box values 54.560um 87.110um 54.820um 87.430um
paint m1
box values 6.675um 106.670um 6.935um 107.990um
paint m1
box values 6.675um 107.670um 6.935um 107.990um
paint m1
box values 4.545um 96.990um 4.775um 101.480um
paint m1
box values 4.530um 96.990um 4.790um 97.310um
paint m1
box values 8.835um 96.990um 9.065um 101.480um
paint m1
box values 8.820um 96.990um 9.080um 97.310um
paint m1
box values 11.855um 106.670um 12.115um 107.530um
paint m1
box values 11.855um 107.210um 12.115um 107.530um
paint m1
box values 9.725um 97.910um 9.955um 101.480um
paint m1
box values 9.710um 97.910um 9.970um 98.230um
paint m1
box values 14.015um 97.450um 14.245um 101.480um
paint m1
box values 14.000um 97.450um 14.260um 97.770um
paint m1
box values 17.035um 106.670um 17.295um 107.530um
paint m1
box values 17.035um 107.210um 17.295um 107.530um
paint m1
box values 14.905um 98.830um 15.135um 101.480um
paint m1
box values 14.890um 98.830um 15.150um 99.150um
paint m1
box values 19.195um 99.750um 19.425um 101.480um
paint m1
box values 19.180um 99.750um 19.440um 100.070um
paint m1
box values 22.215um 106.670um 22.475um 107.530um
paint m1
box values 22.215um 107.210um 22.475um 107.530um
paint m1
box values 20.085um 98.370um 20.315um 101.480um
paint m1
box values 20.070um 98.370um 20.330um 98.690um
paint m1
box values 24.375um 99.290um 24.605um 101.480um
paint m1
box values 24.360um 99.290um 24.620um 99.610um
paint m1
box values 27.395um 106.670um 27.655um 107.530um
paint m1
box values 27.395um 107.210um 27.655um 107.530um
paint m1
box values 25.265um 97.910um 25.495um 101.480um
paint m1
box values 25.250um 97.910um 25.510um 98.230um
paint m1
box values 29.555um 97.450um 29.785um 101.480um
paint m1
box values 29.540um 97.450um 29.800um 97.770um
paint m1
box values 32.575um 106.670um 32.835um 107.530um
paint m1
box values 32.575um 107.210um 32.835um 107.530um
paint m1
box values 30.445um 97.910um 30.675um 101.480um
paint m1
box values 30.430um 97.910um 30.690um 98.230um
paint m1
box values 34.735um 97.450um 34.965um 101.480um
paint m1
box values 34.720um 97.450um 34.980um 97.770um
paint m1
box values 37.755um 106.670um 38.015um 107.530um
paint m1
box values 37.755um 107.210um 38.015um 107.530um
paint m1
box values 35.625um 98.830um 35.855um 101.480um
paint m1
box values 35.610um 98.830um 35.870um 99.150um
paint m1
box values 39.915um 99.750um 40.145um 101.480um
paint m1
box values 39.900um 99.750um 40.160um 100.070um
paint m1
box values 42.935um 106.670um 43.195um 107.530um
paint m1
box values 42.935um 107.210um 43.195um 107.530um
paint m1
box values 40.805um 98.370um 41.035um 101.480um
paint m1
box values 40.790um 98.370um 41.050um 98.690um
paint m1
box values 45.095um 99.290um 45.325um 101.480um
paint m1
box values 45.080um 99.290um 45.340um 99.610um
paint m1
box values 48.115um 106.670um 48.375um 107.530um
paint m1
box values 48.115um 107.210um 48.375um 107.530um
paint m1
box values 45.985um 97.910um 46.215um 101.480um
paint m1
box values 45.970um 97.910um 46.230um 98.230um
paint m1
box values 50.275um 97.450um 50.505um 101.480um
paint m1
box values 50.260um 97.450um 50.520um 97.770um
paint m1
box values 53.295um 106.670um 53.555um 107.990um
paint m1
box values 53.295um 107.670um 53.555um 107.990um
paint m1
box values 51.165um 96.990um 51.395um 101.480um
paint m1
box values 51.150um 96.990um 51.410um 97.310um
paint m1
box values 55.455um 96.990um 55.685um 101.480um
paint m1
box values 55.440um 96.990um 55.700um 97.310um
paint m1
box values 6.675um 117.360um 6.935um 119.470um
paint m1
box values 6.675um 119.150um 6.935um 119.470um
paint m1
box values 4.545um 108.470um 4.775um 112.170um
paint m1
box values 4.530um 108.470um 4.790um 108.790um
paint m1
box values 8.835um 108.470um 9.065um 112.170um
paint m1
box values 8.820um 108.470um 9.080um 108.790um
paint m1
box values 11.855um 117.360um 12.115um 119.010um
paint m1
box values 11.855um 118.690um 12.115um 119.010um
paint m1
box values 9.725um 109.390um 9.955um 112.170um
paint m1
box values 9.710um 109.390um 9.970um 109.710um
paint m1
box values 14.015um 108.930um 14.245um 112.170um
paint m1
box values 14.000um 108.930um 14.260um 109.250um
paint m1
box values 17.035um 117.360um 17.295um 119.010um
paint m1
box values 17.035um 118.690um 17.295um 119.010um
paint m1
box values 14.905um 110.310um 15.135um 112.170um
paint m1
box values 14.890um 110.310um 15.150um 110.630um
paint m1
box values 19.195um 110.770um 19.425um 112.170um
paint m1
box values 19.180um 110.770um 19.440um 111.090um
paint m1
box values 22.215um 117.360um 22.475um 119.010um
paint m1
box values 22.215um 118.690um 22.475um 119.010um
paint m1
box values 20.085um 111.230um 20.315um 112.170um
paint m1
box values 20.070um 111.230um 20.330um 111.550um
paint m1
box values 24.375um 109.850um 24.605um 112.170um
paint m1
box values 24.360um 109.850um 24.620um 110.170um
paint m1
box values 27.395um 117.360um 27.655um 119.010um
paint m1
box values 27.395um 118.690um 27.655um 119.010um
paint m1
box values 25.265um 109.390um 25.495um 112.170um
paint m1
box values 25.250um 109.390um 25.510um 109.710um
paint m1
box values 29.555um 108.930um 29.785um 112.170um
paint m1
box values 29.540um 108.930um 29.800um 109.250um
paint m1
box values 32.575um 117.360um 32.835um 119.010um
paint m1
box values 32.575um 118.690um 32.835um 119.010um
paint m1
box values 30.445um 109.390um 30.675um 112.170um
paint m1
box values 30.430um 109.390um 30.690um 109.710um
paint m1
box values 34.735um 108.930um 34.965um 112.170um
paint m1
box values 34.720um 108.930um 34.980um 109.250um
paint m1
box values 37.755um 117.360um 38.015um 119.010um
paint m1
box values 37.755um 118.690um 38.015um 119.010um
paint m1
box values 35.625um 110.310um 35.855um 112.170um
paint m1
box values 35.610um 110.310um 35.870um 110.630um
paint m1
box values 39.915um 110.770um 40.145um 112.170um
paint m1
box values 39.900um 110.770um 40.160um 111.090um
paint m1
box values 42.935um 117.360um 43.195um 119.010um
paint m1
box values 42.935um 118.690um 43.195um 119.010um
paint m1
box values 40.805um 111.230um 41.035um 112.170um
paint m1
box values 40.790um 111.230um 41.050um 111.550um
paint m1
box values 45.095um 109.850um 45.325um 112.170um
paint m1
box values 45.080um 109.850um 45.340um 110.170um
paint m1
box values 48.115um 117.360um 48.375um 119.010um
paint m1
box values 48.115um 118.690um 48.375um 119.010um
paint m1
box values 45.985um 109.390um 46.215um 112.170um
paint m1
box values 45.970um 109.390um 46.230um 109.710um
paint m1
box values 50.275um 108.930um 50.505um 112.170um
paint m1
box values 50.260um 108.930um 50.520um 109.250um
paint m1
box values 53.295um 117.360um 53.555um 119.470um
paint m1
box values 53.295um 119.150um 53.555um 119.470um
paint m1
box values 51.165um 108.470um 51.395um 112.170um
paint m1
box values 51.150um 108.470um 51.410um 108.790um
paint m1
box values 55.455um 108.470um 55.685um 112.170um
paint m1
box values 55.440um 108.470um 55.700um 108.790um
paint m1
box values 3.855um 119.950um 4.115um 122.960um
paint m1
box values 3.855um 119.950um 4.115um 120.270um
paint m1
box values 3.855um 146.380um 4.115um 150.770um
paint m1
box values 3.855um 150.450um 4.115um 150.770um
paint m1
box values 5.865um 120.410um 6.125um 122.960um
paint m1
box values 5.865um 120.410um 6.125um 120.730um
paint m1
box values 5.865um 146.380um 6.125um 150.310um
paint m1
box values 5.865um 149.990um 6.125um 150.310um
paint m1
box values 7.875um 120.870um 8.135um 122.960um
paint m1
box values 7.875um 120.870um 8.135um 121.190um
paint m1
box values 7.875um 146.380um 8.135um 149.850um
paint m1
box values 7.875um 149.530um 8.135um 149.850um
paint m1
box values 9.885um 121.330um 10.145um 122.960um
paint m1
box values 9.885um 121.330um 10.145um 121.650um
paint m1
box values 9.885um 146.380um 10.145um 149.390um
paint m1
box values 9.885um 149.070um 10.145um 149.390um
paint m1
box values 11.895um 120.410um 12.155um 122.960um
paint m1
box values 11.895um 120.410um 12.155um 120.730um
paint m1
box values 11.895um 146.380um 12.155um 148.930um
paint m1
box values 11.895um 148.610um 12.155um 148.930um
paint m1
box values 13.905um 120.870um 14.165um 122.960um
paint m1
box values 13.905um 120.870um 14.165um 121.190um
paint m1
box values 13.905um 146.380um 14.165um 148.470um
paint m1
box values 13.905um 148.150um 14.165um 148.470um
paint m1
box values 15.915um 120.410um 16.175um 122.960um
paint m1
box values 15.915um 120.410um 16.175um 120.730um
paint m1
box values 15.915um 146.380um 16.175um 148.930um
paint m1
box values 15.915um 148.610um 16.175um 148.930um
paint m1
box values 17.925um 120.870um 18.185um 122.960um
paint m1
box values 17.925um 120.870um 18.185um 121.190um
paint m1
box values 17.925um 146.380um 18.185um 148.470um
paint m1
box values 17.925um 148.150um 18.185um 148.470um
paint m1
box values 19.935um 120.410um 20.195um 122.960um
paint m1
box values 19.935um 120.410um 20.195um 120.730um
paint m1
box values 19.935um 146.380um 20.195um 148.930um
paint m1
box values 19.935um 148.610um 20.195um 148.930um
paint m1
box values 21.945um 120.870um 22.205um 122.960um
paint m1
box values 21.945um 120.870um 22.205um 121.190um
paint m1
box values 21.945um 146.380um 22.205um 148.470um
paint m1
box values 21.945um 148.150um 22.205um 148.470um
paint m1
box values 23.955um 121.330um 24.215um 122.960um
paint m1
box values 23.955um 121.330um 24.215um 121.650um
paint m1
box values 23.955um 146.380um 24.215um 148.010um
paint m1
box values 23.955um 147.690um 24.215um 148.010um
paint m1
box values 25.965um 120.870um 26.225um 122.960um
paint m1
box values 25.965um 120.870um 26.225um 121.190um
paint m1
box values 25.965um 146.380um 26.225um 148.930um
paint m1
box values 25.965um 148.610um 26.225um 148.930um
paint m1
box values 27.975um 121.330um 28.235um 122.960um
paint m1
box values 27.975um 121.330um 28.235um 121.650um
paint m1
box values 27.975um 146.380um 28.235um 148.470um
paint m1
box values 27.975um 148.150um 28.235um 148.470um
paint m1
box values 29.985um 120.410um 30.245um 122.960um
paint m1
box values 29.985um 120.410um 30.245um 120.730um
paint m1
box values 29.985um 146.380um 30.245um 148.010um
paint m1
box values 29.985um 147.690um 30.245um 148.010um
paint m1
box values 31.995um 121.330um 32.255um 122.960um
paint m1
box values 31.995um 121.330um 32.255um 121.650um
paint m1
box values 31.995um 146.380um 32.255um 149.850um
paint m1
box values 31.995um 149.530um 32.255um 149.850um
paint m1
box values 34.005um 120.870um 34.265um 122.960um
paint m1
box values 34.005um 120.870um 34.265um 121.190um
paint m1
box values 34.005um 146.380um 34.265um 150.310um
paint m1
box values 34.005um 149.990um 34.265um 150.310um
paint m1
box values 36.015um 120.410um 36.275um 122.960um
paint m1
box values 36.015um 120.410um 36.275um 120.730um
paint m1
box values 36.015um 146.380um 36.275um 149.390um
paint m1
box values 36.015um 149.070um 36.275um 149.390um
paint m1
box values 38.025um 120.870um 38.285um 122.960um
paint m1
box values 38.025um 120.870um 38.285um 121.190um
paint m1
box values 38.025um 146.380um 38.285um 149.850um
paint m1
box values 38.025um 149.530um 38.285um 149.850um
paint m1
box values 40.035um 120.410um 40.295um 122.960um
paint m1
box values 40.035um 120.410um 40.295um 120.730um
paint m1
box values 40.035um 146.380um 40.295um 150.310um
paint m1
box values 40.035um 149.990um 40.295um 150.310um
paint m1
box values 42.045um 120.870um 42.305um 122.960um
paint m1
box values 42.045um 120.870um 42.305um 121.190um
paint m1
box values 42.045um 146.380um 42.305um 149.850um
paint m1
box values 42.045um 149.530um 42.305um 149.850um
paint m1
box values 44.055um 120.410um 44.315um 122.960um
paint m1
box values 44.055um 120.410um 44.315um 120.730um
paint m1
box values 44.055um 146.380um 44.315um 150.310um
paint m1
box values 44.055um 149.990um 44.315um 150.310um
paint m1
box values 46.065um 120.870um 46.325um 122.960um
paint m1
box values 46.065um 120.870um 46.325um 121.190um
paint m1
box values 46.065um 146.380um 46.325um 149.850um
paint m1
box values 46.065um 149.530um 46.325um 149.850um
paint m1
box values 48.075um 120.410um 48.335um 122.960um
paint m1
box values 48.075um 120.410um 48.335um 120.730um
paint m1
box values 48.075um 146.380um 48.335um 150.310um
paint m1
box values 48.075um 149.990um 48.335um 150.310um
paint m1
box values 50.085um 119.950um 50.345um 122.960um
paint m1
box values 50.085um 119.950um 50.345um 120.270um
paint m1
box values 50.085um 146.380um 50.345um 149.390um
paint m1
box values 50.085um 149.070um 50.345um 149.390um
paint m1
box values 52.095um 119.950um 52.355um 122.960um
paint m1
box values 52.095um 119.950um 52.355um 120.270um
paint m1
box values 52.095um 146.380um 52.355um 149.850um
paint m1
box values 52.095um 149.530um 52.355um 149.850um
paint m1
box values 54.105um 119.950um 54.365um 122.960um
paint m1
box values 54.105um 119.950um 54.365um 120.270um
paint m1
box values 54.105um 146.380um 54.365um 150.310um
paint m1
box values 54.105um 149.990um 54.365um 150.310um
paint m1
box values 56.115um 119.950um 56.375um 122.960um
paint m1
box values 56.115um 119.950um 56.375um 120.270um
paint m1
box values 56.115um 146.380um 56.375um 150.770um
paint m1
box values 56.115um 150.450um 56.375um 150.770um
paint m1
box values 14.585um 3.340um 14.815um 5.530um
paint m1
box values 14.570um 3.340um 14.830um 3.660um
paint m1
box values 22.185um 3.340um 22.415um 5.530um
paint m1
box values 22.170um 3.340um 22.430um 3.660um
paint m1
box values 24.805um 2.880um 25.035um 5.530um
paint m1
box values 24.790um 2.880um 25.050um 3.200um
paint m1
box values 28.855um 2.880um 29.085um 5.530um
paint m1
box values 28.840um 2.880um 29.100um 3.200um
paint m1
box values 31.145um 2.880um 31.375um 5.530um
paint m1
box values 31.130um 2.880um 31.390um 3.200um
paint m1
box values 35.195um 2.880um 35.425um 5.530um
paint m1
box values 35.180um 2.880um 35.440um 3.200um
paint m1
box values 37.815um 3.340um 38.045um 5.530um
paint m1
box values 37.800um 3.340um 38.060um 3.660um
paint m1
box values 45.415um 3.340um 45.645um 5.530um
paint m1
box values 45.400um 3.340um 45.660um 3.660um
paint m1
box values 7.385um 14.190um 7.615um 15.920um
paint m1
box values 7.370um 14.190um 7.630um 14.510um
paint m1
box values 19.105um 14.190um 19.335um 15.920um
paint m1
box values 19.090um 14.190um 19.350um 14.510um
paint m1
box values 21.725um 13.730um 21.955um 15.920um
paint m1
box values 21.710um 13.730um 21.970um 14.050um
paint m1
box values 28.855um 13.730um 29.085um 15.920um
paint m1
box values 28.840um 13.730um 29.100um 14.050um
paint m1
box values 31.145um 13.730um 31.375um 15.920um
paint m1
box values 31.130um 13.730um 31.390um 14.050um
paint m1
box values 38.275um 13.730um 38.505um 15.920um
paint m1
box values 38.260um 13.730um 38.520um 14.050um
paint m1
box values 40.895um 14.190um 41.125um 15.920um
paint m1
box values 40.880um 14.190um 41.140um 14.510um
paint m1
box values 52.615um 14.190um 52.845um 15.920um
paint m1
box values 52.600um 14.190um 52.860um 14.510um
paint m1
box values 12.905um 26.110um 13.135um 27.840um
paint m1
box values 12.890um 26.110um 13.150um 26.430um
paint m1
box values 20.505um 26.110um 20.735um 27.840um
paint m1
box values 20.490um 26.110um 20.750um 26.430um
paint m1
box values 23.125um 25.650um 23.355um 27.840um
paint m1
box values 23.110um 25.650um 23.370um 25.970um
paint m1
box values 28.855um 25.650um 29.085um 27.840um
paint m1
box values 28.840um 25.650um 29.100um 25.970um
paint m1
box values 31.145um 25.650um 31.375um 27.840um
paint m1
box values 31.130um 25.650um 31.390um 25.970um
paint m1
box values 36.875um 25.650um 37.105um 27.840um
paint m1
box values 36.860um 25.650um 37.120um 25.970um
paint m1
box values 39.495um 26.110um 39.725um 27.840um
paint m1
box values 39.480um 26.110um 39.740um 26.430um
paint m1
box values 47.095um 26.110um 47.325um 27.840um
paint m1
box values 47.080um 26.110um 47.340um 26.430um
paint m1
box values 19.455um 36.240um 19.685um 38.430um
paint m1
box values 19.440um 36.240um 19.700um 36.560um
paint m1
box values 22.325um 36.240um 22.555um 38.430um
paint m1
box values 22.310um 36.240um 22.570um 36.560um
paint m1
box values 24.615um 36.240um 24.845um 38.430um
paint m1
box values 24.600um 36.240um 24.860um 36.560um
paint m1
box values 35.385um 36.240um 35.615um 38.430um
paint m1
box values 35.370um 36.240um 35.630um 36.560um
paint m1
box values 37.675um 36.240um 37.905um 38.430um
paint m1
box values 37.660um 36.240um 37.920um 36.560um
paint m1
box values 40.545um 36.240um 40.775um 38.430um
paint m1
box values 40.530um 36.240um 40.790um 36.560um
paint m1
box values 17.355um 43.680um 17.585um 45.870um
paint m1
box values 17.340um 43.680um 17.600um 44.000um
paint m1
box values 20.585um 43.680um 20.815um 45.870um
paint m1
box values 20.570um 43.680um 20.830um 44.000um
paint m1
box values 23.535um 43.680um 23.765um 45.870um
paint m1
box values 23.520um 43.680um 23.780um 44.000um
paint m1
box values 36.465um 43.680um 36.695um 45.870um
paint m1
box values 36.450um 43.680um 36.710um 44.000um
paint m1
box values 39.415um 43.680um 39.645um 45.870um
paint m1
box values 39.400um 43.680um 39.660um 44.000um
paint m1
box values 42.645um 43.680um 42.875um 45.870um
paint m1
box values 42.630um 43.680um 42.890um 44.000um
paint m1
box values 4.275um 52.530um 4.505um 56.100um
paint m1
box values 4.260um 52.530um 4.520um 52.850um
paint m1
box values 12.325um 52.530um 12.555um 56.100um
paint m1
box values 12.310um 52.530um 12.570um 52.850um
paint m1
box values 14.615um 52.530um 14.845um 56.100um
paint m1
box values 14.600um 52.530um 14.860um 52.850um
paint m1
box values 46.385um 52.530um 46.615um 56.100um
paint m1
box values 46.370um 52.530um 46.630um 52.850um
paint m1
box values 48.675um 52.530um 48.905um 56.100um
paint m1
box values 48.660um 52.530um 48.920um 52.850um
paint m1
box values 55.725um 52.530um 55.955um 56.100um
paint m1
box values 55.710um 52.530um 55.970um 52.850um
paint m1
box values 16.495um 67.560um 16.725um 69.290um
paint m1
box values 16.480um 67.560um 16.740um 67.880um
paint m1
box values 43.505um 67.560um 43.735um 69.290um
paint m1
box values 43.490um 67.560um 43.750um 67.880um
paint m1
box values 4.455um 77.230um 4.685um 78.960um
paint m1
box values 4.440um 77.230um 4.700um 77.550um
paint m1
box values 55.545um 77.230um 55.775um 78.960um
paint m1
box values 55.530um 77.230um 55.790um 77.550um
paint m1
box values 3.755um 96.990um 3.985um 100.560um
paint m1
box values 3.740um 96.990um 4.000um 97.310um
paint m1
box values 56.245um 96.990um 56.475um 100.560um
paint m1
box values 56.230um 96.990um 56.490um 97.310um
paint m1
box values 2.520um 119.950um 2.750um 122.140um
paint m1
box values 2.505um 119.950um 2.765um 120.270um
paint m1
box values 57.480um 119.950um 57.710um 122.140um
paint m1
box values 57.465um 119.950um 57.725um 120.270um
paint m1
box values 16.300um 3.810um 43.930um 4.110um
paint m2
box values 34.360um 4.270um 43.900um 4.570um
paint m2
box values 16.330um 4.270um 25.870um 4.570um
paint m2
box values 32.680um 4.730um 41.500um 5.030um
paint m2
box values 18.730um 4.730um 27.550um 5.030um
paint m2
box values 14.730um 3.810um 15.830um 4.110um
paint m2
box values 44.400um 3.810um 45.500um 4.110um
paint m2
box values 12.330um 3.350um 47.900um 3.650um
paint m2
box values 3.530um 2.890um 56.700um 3.190um
paint m2
box values 32.285um 12.940um 52.700um 13.240um
paint m2
box values 7.530um 12.940um 27.945um 13.240um
paint m2
box values 43.530um 12.480um 44.325um 12.780um
paint m2
box values 15.905um 12.480um 16.700um 12.780um
paint m2
box values 33.965um 12.480um 42.285um 12.780um
paint m2
box values 17.945um 12.480um 26.265um 12.780um
paint m2
box values 37.440um 15.120um 42.930um 15.420um
paint m2
box values 17.300um 15.120um 22.790um 15.420um
paint m2
box values 33.180um 14.660um 36.970um 14.960um
paint m2
box values 23.260um 14.660um 27.050um 14.960um
paint m2
box values 41.820um 14.660um 51.920um 14.960um
paint m2
box values 8.310um 14.660um 18.410um 14.960um
paint m2
box values 7.340um 14.200um 52.890um 14.500um
paint m2
box values 3.530um 13.740um 56.700um 14.040um
paint m2
box values 5.130um 24.400um 55.100um 24.700um
paint m2
box values 4.330um 24.860um 55.900um 25.160um
paint m2
box values 37.045um 23.940um 42.535um 24.240um
paint m2
box values 17.695um 23.940um 23.185um 24.240um
paint m2
box values 33.930um 26.580um 45.610um 26.880um
paint m2
box values 14.620um 26.580um 26.300um 26.880um
paint m2
box values 32.680um 27.040um 33.890um 27.340um
paint m2
box values 26.340um 27.040um 27.550um 27.340um
paint m2
box values 12.330um 26.120um 47.900um 26.420um
paint m2
box values 3.530um 25.660um 56.700um 25.960um
paint m2
box values 34.360um 27.040um 43.570um 27.340um
paint m2
box values 16.660um 27.040um 25.870um 27.340um
paint m2
box values 33.965um 35.450um 46.005um 35.750um
paint m2
box values 14.225um 35.450um 26.265um 35.750um
paint m2
box values 19.095um 34.990um 39.100um 35.290um
paint m2
box values 21.130um 34.530um 41.135um 34.830um
paint m2
box values 33.930um 37.630um 38.740um 37.930um
paint m2
box values 21.490um 37.630um 26.300um 37.930um
paint m2
box values 3.530um 36.250um 56.700um 36.550um
paint m2
box values 28.720um 36.710um 40.030um 37.010um
paint m2
box values 20.200um 37.170um 33.190um 37.470um
paint m2
box values 29.115um 41.970um 34.300um 42.270um
paint m2
box values 25.930um 41.510um 32.795um 41.810um
paint m2
box values 12.330um 42.430um 47.900um 42.730um
paint m2
box values 3.530um 42.890um 56.700um 43.190um
paint m2
box values 33.930um 45.070um 40.660um 45.370um
paint m2
box values 19.570um 45.070um 26.300um 45.370um
paint m2
box values 12.330um 43.690um 47.900um 43.990um
paint m2
box values 28.540um 44.150um 41.950um 44.450um
paint m2
box values 18.280um 44.610um 33.730um 44.910um
paint m2
box values 28.935um 50.820um 34.300um 51.120um
paint m2
box values 25.930um 50.360um 33.335um 50.660um
paint m2
box values 12.330um 51.280um 47.900um 51.580um
paint m2
box values 3.530um 51.740um 56.700um 52.040um
paint m2
box values 13.130um 55.300um 47.100um 55.600um
paint m2
box values 33.930um 54.840um 35.510um 55.140um
paint m2
box values 25.720um 54.840um 26.300um 55.140um
paint m2
box values 37.930um 54.840um 49.740um 55.140um
paint m2
box values 5.020um 53.460um 55.210um 53.760um
paint m2
box values 5.130um 53.920um 55.100um 54.220um
paint m2
box values 4.330um 53.000um 55.900um 53.300um
paint m2
box values 35.530um 54.380um 52.920um 54.680um
paint m2
box values 3.530um 52.540um 56.700um 52.840um
paint m2
box values 7.165um 64.010um 47.100um 64.310um
paint m2
box values 29.130um 63.550um 50.885um 63.850um
paint m2
box values 31.530um 64.470um 54.065um 64.770um
paint m2
box values 5.130um 64.930um 55.100um 65.230um
paint m2
box values 3.530um 65.390um 56.700um 65.690um
paint m2
box values 32.660um 68.490um 38.300um 68.790um
paint m2
box values 22.500um 68.030um 29.500um 68.330um
paint m2
box values 25.040um 68.490um 31.900um 68.790um
paint m2
box values 5.130um 67.110um 55.100um 67.410um
paint m2
box values 4.330um 66.650um 55.900um 66.950um
paint m2
box values 12.330um 67.570um 47.900um 67.870um
paint m2
box values 35.530um 68.030um 38.520um 68.330um
paint m2
box values 3.530um 66.190um 56.700um 66.490um
paint m2
box values 34.805um 75.980um 40.665um 76.280um
paint m2
box values 30.765um 75.980um 31.900um 76.280um
paint m2
box values 4.330um 76.440um 55.900um 76.740um
paint m2
box values 26.730um 75.980um 28.545um 76.280um
paint m2
box values 10.920um 77.700um 39.480um 78.000um
paint m2
box values 4.410um 77.240um 55.820um 77.540um
paint m2
box values 20.750um 78.160um 49.310um 78.460um
paint m2
box values 7.525um 86.320um 52.705um 86.620um
paint m2
box values 13.065um 85.860um 47.165um 86.160um
paint m2
box values 20.750um 87.580um 49.310um 87.880um
paint m2
box values 5.380um 87.120um 54.850um 87.420um
paint m2
box values 10.920um 88.040um 39.480um 88.340um
paint m2
box values 7.525um 96.200um 52.705um 96.500um
paint m2
box values 13.065um 95.740um 47.165um 96.040um
paint m2
box values 24.330um 99.300um 45.370um 99.600um
paint m2
box values 19.150um 99.760um 40.190um 100.060um
paint m2
box values 13.970um 97.460um 50.550um 97.760um
paint m2
box values 14.730um 98.380um 41.080um 98.680um
paint m2
box values 14.860um 98.840um 45.500um 99.140um
paint m2
box values 9.680um 97.920um 46.260um 98.220um
paint m2
box values 3.530um 97.000um 56.700um 97.300um
paint m2
box values 11.825um 107.220um 48.405um 107.520um
paint m2
box values 6.645um 107.680um 53.585um 107.980um
paint m2
box values 19.150um 110.780um 40.190um 111.080um
paint m2
box values 24.330um 109.860um 45.370um 110.160um
paint m2
box values 13.970um 108.940um 50.550um 109.240um
paint m2
box values 14.860um 110.320um 35.900um 110.620um
paint m2
box values 20.040um 111.240um 41.080um 111.540um
paint m2
box values 9.680um 109.400um 46.260um 109.700um
paint m2
box values 4.500um 108.480um 55.730um 108.780um
paint m2
box values 11.825um 118.700um 48.405um 119.000um
paint m2
box values 3.530um 119.160um 56.700um 119.460um
paint m2
box values 7.845um 120.880um 14.195um 121.180um
paint m2
box values 17.895um 120.880um 22.235um 121.180um
paint m2
box values 27.945um 121.340um 32.285um 121.640um
paint m2
box values 37.995um 120.880um 42.335um 121.180um
paint m2
box values 46.035um 120.880um 49.500um 121.180um
paint m2
box values 5.835um 120.420um 12.185um 120.720um
paint m2
box values 15.885um 120.420um 20.225um 120.720um
paint m2
box values 25.935um 120.880um 34.295um 121.180um
paint m2
box values 40.005um 120.420um 44.345um 120.720um
paint m2
box values 48.045um 120.420um 51.100um 120.720um
paint m2
box values 9.855um 121.340um 24.245um 121.640um
paint m2
box values 29.955um 120.420um 36.305um 120.720um
paint m2
box values 2.475um 119.960um 57.755um 120.260um
paint m2
box values 7.845um 149.540um 26.300um 149.840um
paint m2
box values 13.875um 148.160um 18.215um 148.460um
paint m2
box values 21.915um 148.160um 28.265um 148.460um
paint m2
box values 31.965um 149.540um 38.315um 149.840um
paint m2
box values 42.015um 149.540um 46.355um 149.840um
paint m2
box values 49.130um 149.540um 52.385um 149.840um
paint m2
box values 5.835um 150.000um 25.500um 150.300um
paint m2
box values 11.865um 148.620um 16.205um 148.920um
paint m2
box values 19.905um 148.620um 26.255um 148.920um
paint m2
box values 33.975um 150.000um 40.325um 150.300um
paint m2
box values 44.025um 150.000um 48.365um 150.300um
paint m2
box values 50.730um 150.000um 54.395um 150.300um
paint m2
box values 9.855um 149.080um 31.900um 149.380um
paint m2
box values 23.925um 147.700um 30.275um 148.000um
paint m2
box values 35.985um 149.080um 50.375um 149.380um
paint m2
box values 3.530um 150.460um 56.700um 150.760um
paint m2
box values 29.915um 96.950um 30.315um 108.830um
paint m3
box values 3.515um 0.000um 3.915um 150.810um
paint m3
box values 56.315um 0.000um 56.715um 150.810um
paint m3
box values 29.915um 77.190um 30.315um 87.470um
paint m3
box values 12.315um 0.000um 12.715um 96.550um
paint m3
box values 47.515um 0.000um 47.915um 96.550um
paint m3
box values 13.115um 0.000um 13.515um 64.360um
paint m3
box values 46.715um 0.000um 47.115um 64.360um
paint m3
box values 4.315um 24.810um 4.715um 76.790um
paint m3
box values 55.515um 24.810um 55.915um 76.790um
paint m3
box values 5.115um 24.350um 5.515um 67.460um
paint m3
box values 54.715um 24.350um 55.115um 67.460um
paint m3
box values 25.915um 0.000um 26.315um 55.190um
paint m3
box values 33.915um 0.000um 34.315um 55.190um
paint m3
box values 36.315um 35.400um 36.715um 44.500um
paint m3
box values 23.515um 35.400um 23.915um 44.960um
paint m3
box values 38.715um 23.890um 39.115um 35.340um
paint m3
box values 21.115um 23.890um 21.515um 34.880um
paint m3
box values 38.715um 12.890um 39.115um 15.470um
paint m3
box values 21.115um 12.890um 21.515um 15.470um
paint m3
box values 41.115um 4.680um 41.515um 12.830um
paint m3
box values 18.715um 4.680um 19.115um 12.830um
paint m3
box values 43.515um 0.000um 43.915um 12.830um
paint m3
box values 16.315um 0.000um 16.715um 12.830um
paint m3
box values 34.715um 77.650um 35.115um 87.930um
paint m3
box values 30.715um 3.760um 31.115um 78.050um
paint m3
box values 32.315um 97.410um 32.715um 109.290um
paint m3
box values 31.515um 75.930um 31.915um 149.430um
paint m3
box values 27.515um 97.870um 27.915um 109.750um
paint m3
box values 29.115um 78.110um 29.515um 88.390um
paint m3
box values 28.315um 78.110um 28.715um 98.270um
paint m3
box values 29.115um 63.500um 29.515um 68.380um
paint m3
box values 31.515um 64.420um 31.915um 68.840um
paint m3
box values 26.715um 75.930um 27.115um 153.650um
paint m3
box values 29.115um 107.170um 29.515um 119.050um
paint m3
box values 35.515um 54.330um 35.915um 119.050um
paint m3
box values 30.715um 99.250um 31.115um 111.130um
paint m3
box values 25.915um 99.250um 26.315um 149.890um
paint m3
box values 34.715um 99.710um 35.115um 110.210um
paint m3
box values 25.115um 99.710um 25.515um 150.350um
paint m3
box values 33.115um 98.790um 33.515um 111.590um
paint m3
box values 45.115um 0.000um 45.515um 99.190um
paint m3
box values 24.315um 98.330um 24.715um 110.670um
paint m3
box values 14.715um 0.000um 15.115um 98.730um
paint m3
box values 37.915um 54.790um 38.315um 76.330um
paint m3
box values 49.115um 120.830um 49.515um 149.890um
paint m3
box values 50.715um 120.370um 51.115um 150.350um
paint m3
box values 15.155um 5.490um 21.845um 5.660um
paint mvnsc
box values 15.155um 11.590um 21.845um 11.760um
paint mvnsc
box values 14.615um 6.030um 14.785um 11.220um
paint mvnsc
box values 22.215um 6.030um 22.385um 11.220um
paint mvnsc
box values 14.615um 5.490um 14.785um 5.660um
paint mcon
box values 22.215um 5.490um 22.385um 5.660um
paint mcon
box values 25.375um 5.490um 28.515um 5.660um
paint mvpsc
box values 25.375um 11.350um 28.515um 11.520um
paint mvpsc
box values 24.835um 6.030um 25.005um 10.980um
paint mvpsc
box values 28.885um 6.030um 29.055um 10.980um
paint mvpsc
box values 24.835um 5.490um 25.005um 5.660um
paint mcon
box values 28.885um 5.490um 29.055um 5.660um
paint mcon
box values 31.715um 5.490um 34.855um 5.660um
paint mvpsc
box values 31.715um 11.350um 34.855um 11.520um
paint mvpsc
box values 31.175um 6.030um 31.345um 10.980um
paint mvpsc
box values 35.225um 6.030um 35.395um 10.980um
paint mvpsc
box values 31.175um 5.490um 31.345um 5.660um
paint mcon
box values 35.225um 5.490um 35.395um 5.660um
paint mcon
box values 38.385um 5.490um 45.075um 5.660um
paint mvnsc
box values 38.385um 11.590um 45.075um 11.760um
paint mvnsc
box values 37.845um 6.030um 38.015um 11.220um
paint mvnsc
box values 45.445um 6.030um 45.615um 11.220um
paint mvnsc
box values 37.845um 5.490um 38.015um 5.660um
paint mcon
box values 45.445um 5.490um 45.615um 5.660um
paint mcon
box values 7.955um 15.880um 18.765um 16.050um
paint mvnsc
box values 7.955um 23.310um 18.765um 23.480um
paint mvnsc
box values 7.415um 16.420um 7.585um 22.940um
paint mvnsc
box values 19.135um 16.420um 19.305um 22.940um
paint mvnsc
box values 7.415um 15.880um 7.585um 16.050um
paint mcon
box values 19.135um 15.880um 19.305um 16.050um
paint mcon
box values 22.295um 15.880um 28.515um 16.050um
paint mvpsc
box values 22.295um 23.070um 28.515um 23.240um
paint mvpsc
box values 21.755um 16.420um 21.925um 22.700um
paint mvpsc
box values 28.885um 16.420um 29.055um 22.700um
paint mvpsc
box values 21.755um 15.880um 21.925um 16.050um
paint mcon
box values 28.885um 15.880um 29.055um 16.050um
paint mcon
box values 31.715um 15.880um 37.935um 16.050um
paint mvpsc
box values 31.715um 23.070um 37.935um 23.240um
paint mvpsc
box values 31.175um 16.420um 31.345um 22.700um
paint mvpsc
box values 38.305um 16.420um 38.475um 22.700um
paint mvpsc
box values 31.175um 15.880um 31.345um 16.050um
paint mcon
box values 38.305um 15.880um 38.475um 16.050um
paint mcon
box values 41.465um 15.880um 52.275um 16.050um
paint mvnsc
box values 41.465um 23.310um 52.275um 23.480um
paint mvnsc
box values 40.925um 16.420um 41.095um 22.940um
paint mvnsc
box values 52.645um 16.420um 52.815um 22.940um
paint mvnsc
box values 40.925um 15.880um 41.095um 16.050um
paint mcon
box values 52.645um 15.880um 52.815um 16.050um
paint mcon
box values 13.475um 27.800um 20.165um 27.970um
paint mvnsc
box values 13.475um 33.900um 20.165um 34.070um
paint mvnsc
box values 12.935um 28.340um 13.105um 33.530um
paint mvnsc
box values 20.535um 28.340um 20.705um 33.530um
paint mvnsc
box values 12.935um 27.800um 13.105um 27.970um
paint mcon
box values 20.535um 27.800um 20.705um 27.970um
paint mcon
box values 23.695um 27.800um 28.515um 27.970um
paint mvpsc
box values 23.695um 33.660um 28.515um 33.830um
paint mvpsc
box values 23.155um 28.340um 23.325um 33.290um
paint mvpsc
box values 28.885um 28.340um 29.055um 33.290um
paint mvpsc
box values 23.155um 27.800um 23.325um 27.970um
paint mcon
box values 28.885um 27.800um 29.055um 27.970um
paint mcon
box values 31.715um 27.800um 36.535um 27.970um
paint mvpsc
box values 31.715um 33.660um 36.535um 33.830um
paint mvpsc
box values 31.175um 28.340um 31.345um 33.290um
paint mvpsc
box values 36.905um 28.340um 37.075um 33.290um
paint mvpsc
box values 31.175um 27.800um 31.345um 27.970um
paint mcon
box values 36.905um 27.800um 37.075um 27.970um
paint mcon
box values 40.065um 27.800um 46.755um 27.970um
paint mvnsc
box values 40.065um 33.900um 46.755um 34.070um
paint mvnsc
box values 39.525um 28.340um 39.695um 33.530um
paint mvnsc
box values 47.125um 28.340um 47.295um 33.530um
paint mvnsc
box values 39.525um 27.800um 39.695um 27.970um
paint mcon
box values 47.125um 27.800um 47.295um 27.970um
paint mcon
box values 20.025um 38.390um 21.985um 38.560um
paint mvpsc
box values 20.025um 40.670um 21.985um 40.840um
paint mvpsc
box values 19.485um 38.930um 19.655um 40.300um
paint mvpsc
box values 22.355um 38.930um 22.525um 40.300um
paint mvpsc
box values 19.485um 38.390um 19.655um 38.560um
paint mcon
box values 22.355um 38.390um 22.525um 38.560um
paint mcon
box values 25.185um 38.390um 35.045um 38.560um
paint mvpsc
box values 25.185um 40.880um 35.045um 41.050um
paint mvpsc
box values 24.645um 38.930um 24.815um 40.510um
paint mvpsc
box values 35.415um 38.930um 35.585um 40.510um
paint mvpsc
box values 24.645um 38.390um 24.815um 38.560um
paint mcon
box values 35.415um 38.390um 35.585um 38.560um
paint mcon
box values 38.245um 38.390um 40.205um 38.560um
paint mvpsc
box values 38.245um 40.670um 40.205um 40.840um
paint mvpsc
box values 37.705um 38.930um 37.875um 40.300um
paint mvpsc
box values 40.575um 38.930um 40.745um 40.300um
paint mvpsc
box values 37.705um 38.390um 37.875um 38.560um
paint mcon
box values 40.575um 38.390um 40.745um 38.560um
paint mcon
box values 17.925um 45.830um 20.245um 46.000um
paint mvnsc
box values 17.925um 48.350um 20.245um 48.520um
paint mvnsc
box values 17.385um 46.370um 17.555um 47.980um
paint mvnsc
box values 20.615um 46.370um 20.785um 47.980um
paint mvnsc
box values 17.385um 45.830um 17.555um 46.000um
paint mcon
box values 20.615um 45.830um 20.785um 46.000um
paint mcon
box values 24.105um 45.830um 36.125um 46.000um
paint mvnsc
box values 24.105um 49.730um 36.125um 49.900um
paint mvnsc
box values 23.565um 46.370um 23.735um 49.360um
paint mvnsc
box values 36.495um 46.370um 36.665um 49.360um
paint mvnsc
box values 23.565um 45.830um 23.735um 46.000um
paint mcon
box values 36.495um 45.830um 36.665um 46.000um
paint mcon
box values 39.985um 45.830um 42.305um 46.000um
paint mvnsc
box values 39.985um 48.350um 42.305um 48.520um
paint mvnsc
box values 39.445um 46.370um 39.615um 47.980um
paint mvnsc
box values 42.675um 46.370um 42.845um 47.980um
paint mvnsc
box values 39.445um 45.830um 39.615um 46.000um
paint mcon
box values 42.675um 45.830um 42.845um 46.000um
paint mcon
box values 4.845um 56.060um 11.985um 56.230um
paint mvpsc
box values 4.845um 62.920um 11.985um 63.090um
paint mvpsc
box values 4.305um 56.600um 4.475um 62.550um
paint mvpsc
box values 12.355um 56.600um 12.525um 62.550um
paint mvpsc
box values 4.305um 56.060um 4.475um 56.230um
paint mcon
box values 12.355um 56.060um 12.525um 56.230um
paint mcon
box values 15.185um 56.060um 46.045um 56.230um
paint mvpsc
box values 15.185um 62.920um 46.045um 63.090um
paint mvpsc
box values 14.645um 56.600um 14.815um 62.550um
paint mvpsc
box values 46.415um 56.600um 46.585um 62.550um
paint mvpsc
box values 14.645um 56.060um 14.815um 56.230um
paint mcon
box values 46.415um 56.060um 46.585um 56.230um
paint mcon
box values 49.245um 56.060um 55.385um 56.230um
paint mvpsc
box values 49.245um 61.920um 55.385um 62.090um
paint mvpsc
box values 48.705um 56.600um 48.875um 61.550um
paint mvpsc
box values 55.755um 56.600um 55.925um 61.550um
paint mvpsc
box values 48.705um 56.060um 48.875um 56.230um
paint mcon
box values 55.755um 56.060um 55.925um 56.230um
paint mcon
box values 17.065um 69.250um 43.165um 69.420um
paint mvnsc
box values 17.065um 75.350um 43.165um 75.520um
paint mvnsc
box values 16.525um 69.790um 16.695um 74.980um
paint mvnsc
box values 43.535um 69.790um 43.705um 74.980um
paint mvnsc
box values 16.525um 69.250um 16.695um 69.420um
paint mcon
box values 43.535um 69.250um 43.705um 69.420um
paint mcon
box values 5.025um 78.920um 55.205um 79.090um
paint mvnsc
box values 5.025um 95.110um 55.205um 95.280um
paint mvnsc
box values 4.485um 79.460um 4.655um 94.740um
paint mvnsc
box values 55.575um 79.460um 55.745um 94.740um
paint mvnsc
box values 4.485um 78.920um 4.655um 79.090um
paint mcon
box values 55.575um 78.920um 55.745um 79.090um
paint mcon
box values 4.325um 100.520um 55.905um 100.690um
paint mvpsc
box values 4.325um 118.070um 55.905um 118.240um
paint mvpsc
box values 3.785um 101.060um 3.955um 117.700um
paint mvpsc
box values 56.275um 101.060um 56.445um 117.700um
paint mvpsc
box values 3.785um 100.520um 3.955um 100.690um
paint mcon
box values 56.275um 100.520um 56.445um 100.690um
paint mcon
box values 3.090um 122.100um 57.140um 122.270um
paint psc
box values 3.090um 147.070um 57.140um 147.240um
paint psc
box values 2.550um 122.640um 2.720um 146.700um
paint psc
box values 57.510um 122.640um 57.680um 146.700um
paint psc
box values 2.550um 122.100um 2.720um 122.270um
paint mcon
box values 57.510um 122.100um 57.680um 122.270um
paint mcon
box values 5.025um 87.015um 55.205um 87.185um
paint mvnsc
box values 4.325um 109.295um 55.905um 109.465um
paint mvpsc
box values 7.555um 12.930um 7.875um 13.250um
paint via3
box values 7.575um 12.950um 7.855um 13.230um
paint via2
box values 8.375um 2.900um 8.655um 3.180um
paint via2
box values 15.935um 12.500um 16.195um 12.760um
paint via1
box values 15.540um 3.830um 15.800um 4.090um
paint via1
box values 16.330um 3.830um 16.590um 4.090um
paint via1
box values 17.975um 12.500um 18.235um 12.760um
paint via1
box values 18.765um 12.500um 19.025um 12.760um
paint via1
box values 17.580um 4.290um 17.840um 4.550um
paint via1
box values 18.370um 3.370um 18.630um 3.630um
paint via1
box values 19.160um 4.290um 19.420um 4.550um
paint via1
box values 20.805um 12.960um 21.065um 13.220um
paint via1
box values 20.410um 4.750um 20.670um 5.010um
paint via1
box values 21.200um 3.370um 21.460um 3.630um
paint via1
box values 25.975um 12.500um 26.235um 12.760um
paint via1
box values 25.580um 4.290um 25.840um 4.550um
paint via1
box values 26.370um 2.910um 26.630um 3.170um
paint via1
box values 27.655um 12.960um 27.915um 13.220um
paint via1
box values 27.260um 4.750um 27.520um 5.010um
paint via1
box values 28.050um 2.910um 28.310um 3.170um
paint via1
box values 32.315um 12.960um 32.575um 13.220um
paint via1
box values 32.710um 4.750um 32.970um 5.010um
paint via1
box values 31.920um 2.910um 32.180um 3.170um
paint via1
box values 33.995um 12.500um 34.255um 12.760um
paint via1
box values 34.390um 4.290um 34.650um 4.550um
paint via1
box values 33.600um 2.910um 33.860um 3.170um
paint via1
box values 39.165um 12.960um 39.425um 13.220um
paint via1
box values 39.560um 4.750um 39.820um 5.010um
paint via1
box values 38.770um 3.370um 39.030um 3.630um
paint via1
box values 41.995um 12.500um 42.255um 12.760um
paint via1
box values 41.205um 12.500um 41.465um 12.760um
paint via1
box values 42.390um 4.290um 42.650um 4.550um
paint via1
box values 41.600um 3.370um 41.860um 3.630um
paint via1
box values 40.810um 4.290um 41.070um 4.550um
paint via1
box values 44.035um 12.500um 44.295um 12.760um
paint via1
box values 44.430um 3.830um 44.690um 4.090um
paint via1
box values 43.640um 3.830um 43.900um 4.090um
paint via1
box values 52.355um 12.930um 52.675um 13.250um
paint via3
box values 52.375um 12.950um 52.655um 13.230um
paint via2
box values 51.575um 2.900um 51.855um 3.180um
paint via2
box values 8.985um 24.880um 9.245um 25.140um
paint via1
box values 10.275um 24.880um 10.535um 25.140um
paint via1
box values 11.565um 24.880um 11.825um 25.140um
paint via1
box values 12.855um 24.880um 13.115um 25.140um
paint via1
box values 14.145um 24.880um 14.405um 25.140um
paint via1
box values 15.435um 24.880um 15.695um 25.140um
paint via1
box values 8.340um 14.680um 8.600um 14.940um
paint via1
box values 9.630um 14.220um 9.890um 14.480um
paint via1
box values 10.920um 14.680um 11.180um 14.940um
paint via1
box values 12.210um 14.220um 12.470um 14.480um
paint via1
box values 13.500um 14.680um 13.760um 14.940um
paint via1
box values 14.790um 14.220um 15.050um 14.480um
paint via1
box values 16.080um 14.680um 16.340um 14.940um
paint via1
box values 17.725um 23.960um 17.985um 24.220um
paint via1
box values 17.330um 15.140um 17.590um 15.400um
paint via1
box values 18.120um 14.680um 18.380um 14.940um
paint via1
box values 22.895um 23.960um 23.155um 24.220um
paint via1
box values 22.500um 15.140um 22.760um 15.400um
paint via1
box values 23.290um 14.680um 23.550um 14.940um
paint via1
box values 24.825um 24.420um 25.085um 24.680um
paint via1
box values 26.115um 24.420um 26.375um 24.680um
paint via1
box values 27.405um 24.420um 27.665um 24.680um
paint via1
box values 24.180um 14.680um 24.440um 14.940um
paint via1
box values 25.470um 13.760um 25.730um 14.020um
paint via1
box values 26.760um 14.680um 27.020um 14.940um
paint via1
box values 28.050um 13.760um 28.310um 14.020um
paint via1
box values 35.145um 24.420um 35.405um 24.680um
paint via1
box values 33.855um 24.420um 34.115um 24.680um
paint via1
box values 32.565um 24.420um 32.825um 24.680um
paint via1
box values 35.790um 14.680um 36.050um 14.940um
paint via1
box values 34.500um 13.760um 34.760um 14.020um
paint via1
box values 33.210um 14.680um 33.470um 14.940um
paint via1
box values 31.920um 13.760um 32.180um 14.020um
paint via1
box values 37.075um 23.960um 37.335um 24.220um
paint via1
box values 37.470um 15.140um 37.730um 15.400um
paint via1
box values 36.680um 14.680um 36.940um 14.940um
paint via1
box values 42.245um 23.960um 42.505um 24.220um
paint via1
box values 42.640um 15.140um 42.900um 15.400um
paint via1
box values 41.850um 14.680um 42.110um 14.940um
paint via1
box values 50.985um 24.880um 51.245um 25.140um
paint via1
box values 49.695um 24.880um 49.955um 25.140um
paint via1
box values 48.405um 24.880um 48.665um 25.140um
paint via1
box values 47.115um 24.880um 47.375um 25.140um
paint via1
box values 45.825um 24.880um 46.085um 25.140um
paint via1
box values 44.535um 24.880um 44.795um 25.140um
paint via1
box values 51.630um 14.680um 51.890um 14.940um
paint via1
box values 50.340um 14.220um 50.600um 14.480um
paint via1
box values 49.050um 14.680um 49.310um 14.940um
paint via1
box values 47.760um 14.220um 48.020um 14.480um
paint via1
box values 46.470um 14.680um 46.730um 14.940um
paint via1
box values 45.180um 14.220um 45.440um 14.480um
paint via1
box values 43.890um 14.680um 44.150um 14.940um
paint via1
box values 14.255um 35.470um 14.515um 35.730um
paint via1
box values 15.045um 35.470um 15.305um 35.730um
paint via1
box values 13.860um 25.680um 14.120um 25.940um
paint via1
box values 14.650um 26.600um 14.910um 26.860um
paint via1
box values 15.440um 25.680um 15.700um 25.940um
paint via1
box values 17.085um 35.470um 17.345um 35.730um
paint via1
box values 16.690um 27.060um 16.950um 27.320um
paint via1
box values 17.480um 26.140um 17.740um 26.400um
paint via1
box values 19.125um 35.010um 19.385um 35.270um
paint via1
box values 18.730um 27.060um 18.990um 27.320um
paint via1
box values 19.520um 26.140um 19.780um 26.400um
paint via1
box values 24.295um 35.470um 24.555um 35.730um
paint via1
box values 23.900um 26.140um 24.160um 26.400um
paint via1
box values 24.690um 26.600um 24.950um 26.860um
paint via1
box values 25.975um 35.470um 26.235um 35.730um
paint via1
box values 25.580um 27.060um 25.840um 27.320um
paint via1
box values 26.370um 27.060um 26.630um 27.320um
paint via1
box values 27.655um 35.010um 27.915um 35.270um
paint via1
box values 27.260um 27.060um 27.520um 27.320um
paint via1
box values 28.050um 25.680um 28.310um 25.940um
paint via1
box values 32.315um 34.550um 32.575um 34.810um
paint via1
box values 32.710um 27.060um 32.970um 27.320um
paint via1
box values 31.920um 25.680um 32.180um 25.940um
paint via1
box values 33.995um 35.470um 34.255um 35.730um
paint via1
box values 34.390um 27.060um 34.650um 27.320um
paint via1
box values 33.600um 27.060um 33.860um 27.320um
paint via1
box values 35.675um 35.470um 35.935um 35.730um
paint via1
box values 36.070um 26.140um 36.330um 26.400um
paint via1
box values 35.280um 26.600um 35.540um 26.860um
paint via1
box values 40.845um 34.550um 41.105um 34.810um
paint via1
box values 41.240um 27.060um 41.500um 27.320um
paint via1
box values 40.450um 26.140um 40.710um 26.400um
paint via1
box values 42.885um 35.470um 43.145um 35.730um
paint via1
box values 43.280um 27.060um 43.540um 27.320um
paint via1
box values 42.490um 26.140um 42.750um 26.400um
paint via1
box values 45.715um 35.470um 45.975um 35.730um
paint via1
box values 44.925um 35.470um 45.185um 35.730um
paint via1
box values 46.110um 25.680um 46.370um 25.940um
paint via1
box values 45.320um 26.600um 45.580um 26.860um
paint via1
box values 44.530um 25.680um 44.790um 25.940um
paint via1
box values 20.875um 42.450um 21.135um 42.710um
paint via1
box values 20.230um 37.190um 20.490um 37.450um
paint via1
box values 21.520um 37.650um 21.780um 37.910um
paint via1
box values 25.785um 42.910um 26.045um 43.170um
paint via1
box values 25.390um 36.270um 25.650um 36.530um
paint via1
box values 26.180um 36.270um 26.440um 36.530um
paint via1
box values 27.465um 41.530um 27.725um 41.790um
paint via1
box values 27.070um 37.190um 27.330um 37.450um
paint via1
box values 27.860um 36.270um 28.120um 36.530um
paint via1
box values 29.145um 41.990um 29.405um 42.250um
paint via1
box values 28.750um 36.730um 29.010um 36.990um
paint via1
box values 29.540um 36.270um 29.800um 36.530um
paint via1
box values 30.825um 41.990um 31.085um 42.250um
paint via1
box values 31.220um 36.730um 31.480um 36.990um
paint via1
box values 30.430um 36.270um 30.690um 36.530um
paint via1
box values 32.505um 41.530um 32.765um 41.790um
paint via1
box values 32.900um 37.190um 33.160um 37.450um
paint via1
box values 32.110um 36.270um 32.370um 36.530um
paint via1
box values 34.185um 42.910um 34.445um 43.170um
paint via1
box values 34.580um 36.270um 34.840um 36.530um
paint via1
box values 33.790um 36.270um 34.050um 36.530um
paint via1
box values 39.095um 42.450um 39.355um 42.710um
paint via1
box values 39.740um 36.730um 40.000um 36.990um
paint via1
box values 38.450um 37.650um 38.710um 37.910um
paint via1
box values 18.955um 51.760um 19.215um 52.020um
paint via1
box values 18.310um 44.630um 18.570um 44.890um
paint via1
box values 19.600um 45.090um 19.860um 45.350um
paint via1
box values 24.885um 51.300um 25.145um 51.560um
paint via1
box values 24.490um 43.710um 24.750um 43.970um
paint via1
box values 25.280um 43.710um 25.540um 43.970um
paint via1
box values 26.925um 50.380um 27.185um 50.640um
paint via1
box values 26.530um 44.630um 26.790um 44.890um
paint via1
box values 27.320um 43.710um 27.580um 43.970um
paint via1
box values 28.965um 50.840um 29.225um 51.100um
paint via1
box values 28.570um 44.170um 28.830um 44.430um
paint via1
box values 29.360um 43.710um 29.620um 43.970um
paint via1
box values 31.005um 50.840um 31.265um 51.100um
paint via1
box values 31.400um 44.170um 31.660um 44.430um
paint via1
box values 30.610um 43.710um 30.870um 43.970um
paint via1
box values 33.045um 50.380um 33.305um 50.640um
paint via1
box values 33.440um 44.630um 33.700um 44.890um
paint via1
box values 32.650um 43.710um 32.910um 43.970um
paint via1
box values 35.085um 51.300um 35.345um 51.560um
paint via1
box values 35.480um 43.710um 35.740um 43.970um
paint via1
box values 34.690um 43.710um 34.950um 43.970um
paint via1
box values 41.015um 51.760um 41.275um 52.020um
paint via1
box values 41.660um 44.170um 41.920um 44.430um
paint via1
box values 40.370um 45.090um 40.630um 45.350um
paint via1
box values 7.195um 64.030um 7.455um 64.290um
paint via1
box values 5.050um 53.480um 5.310um 53.740um
paint via1
box values 9.340um 52.560um 9.600um 52.820um
paint via1
box values 10.875um 64.950um 11.135um 65.210um
paint via1
box values 10.230um 53.940um 10.490um 54.200um
paint via1
box values 11.520um 52.560um 11.780um 52.820um
paint via1
box values 17.535um 65.410um 17.795um 65.670um
paint via1
box values 15.390um 52.560um 15.650um 52.820um
paint via1
box values 19.680um 52.560um 19.940um 52.820um
paint via1
box values 22.715um 64.030um 22.975um 64.290um
paint via1
box values 20.570um 55.320um 20.830um 55.580um
paint via1
box values 24.860um 52.560um 25.120um 52.820um
paint via1
box values 27.895um 64.030um 28.155um 64.290um
paint via1
box values 25.750um 54.860um 26.010um 55.120um
paint via1
box values 30.040um 52.560um 30.300um 52.820um
paint via1
box values 33.075um 64.030um 33.335um 64.290um
paint via1
box values 35.220um 54.860um 35.480um 55.120um
paint via1
box values 30.930um 52.560um 31.190um 52.820um
paint via1
box values 38.255um 64.030um 38.515um 64.290um
paint via1
box values 40.400um 53.020um 40.660um 53.280um
paint via1
box values 36.110um 52.560um 36.370um 52.820um
paint via1
box values 43.435um 65.410um 43.695um 65.670um
paint via1
box values 45.580um 52.560um 45.840um 52.820um
paint via1
box values 41.290um 52.560um 41.550um 52.820um
paint via1
box values 50.595um 63.570um 50.855um 63.830um
paint via1
box values 49.450um 54.860um 49.710um 55.120um
paint via1
box values 51.740um 53.480um 52.000um 53.740um
paint via1
box values 53.775um 64.490um 54.035um 64.750um
paint via1
box values 52.630um 54.400um 52.890um 54.660um
paint via1
box values 54.920um 53.480um 55.180um 53.740um
paint via1
box values 18.095um 76.460um 18.355um 76.720um
paint via1
box values 17.450um 66.670um 17.710um 66.930um
paint via1
box values 18.740um 67.590um 19.000um 67.850um
paint via1
box values 20.635um 76.460um 20.895um 76.720um
paint via1
box values 19.990um 67.130um 20.250um 67.390um
paint via1
box values 21.280um 67.590um 21.540um 67.850um
paint via1
box values 23.175um 76.460um 23.435um 76.720um
paint via1
box values 22.530um 68.050um 22.790um 68.310um
paint via1
box values 23.820um 67.590um 24.080um 67.850um
paint via1
box values 25.715um 76.460um 25.975um 76.720um
paint via1
box values 25.070um 68.510um 25.330um 68.770um
paint via1
box values 26.360um 67.590um 26.620um 67.850um
paint via1
box values 28.255um 76.000um 28.515um 76.260um
paint via1
box values 27.610um 66.210um 27.870um 66.470um
paint via1
box values 28.900um 68.050um 29.160um 68.310um
paint via1
box values 30.795um 76.000um 31.055um 76.260um
paint via1
box values 30.150um 66.210um 30.410um 66.470um
paint via1
box values 31.440um 68.510um 31.700um 68.770um
paint via1
box values 34.835um 76.000um 35.095um 76.260um
paint via1
box values 32.690um 68.510um 32.950um 68.770um
paint via1
box values 36.980um 67.590um 37.240um 67.850um
paint via1
box values 40.375um 76.000um 40.635um 76.260um
paint via1
box values 38.230um 68.050um 38.490um 68.310um
paint via1
box values 42.520um 67.590um 42.780um 67.850um
paint via1
box values 7.555um 86.340um 7.815um 86.600um
paint via1
box values 5.410um 77.260um 5.670um 77.520um
paint via1
box values 9.700um 77.260um 9.960um 77.520um
paint via1
box values 13.095um 85.880um 13.355um 86.140um
paint via1
box values 17.385um 85.880um 17.645um 86.140um
paint via1
box values 10.950um 77.720um 11.210um 77.980um
paint via1
box values 15.240um 77.260um 15.500um 77.520um
paint via1
box values 19.530um 77.720um 19.790um 77.980um
paint via1
box values 22.925um 85.880um 23.185um 86.140um
paint via1
box values 27.215um 85.880um 27.475um 86.140um
paint via1
box values 20.780um 78.180um 21.040um 78.440um
paint via1
box values 25.070um 77.260um 25.330um 77.520um
paint via1
box values 29.360um 78.180um 29.620um 78.440um
paint via1
box values 32.755um 85.880um 33.015um 86.140um
paint via1
box values 37.045um 85.880um 37.305um 86.140um
paint via1
box values 30.610um 77.720um 30.870um 77.980um
paint via1
box values 34.900um 77.260um 35.160um 77.520um
paint via1
box values 39.190um 77.720um 39.450um 77.980um
paint via1
box values 42.585um 85.880um 42.845um 86.140um
paint via1
box values 46.875um 85.880um 47.135um 86.140um
paint via1
box values 40.440um 78.180um 40.700um 78.440um
paint via1
box values 44.730um 77.260um 44.990um 77.520um
paint via1
box values 49.020um 78.180um 49.280um 78.440um
paint via1
box values 52.415um 86.340um 52.675um 86.600um
paint via1
box values 50.270um 77.260um 50.530um 77.520um
paint via1
box values 54.560um 77.260um 54.820um 77.520um
paint via1
box values 7.555um 96.220um 7.815um 96.480um
paint via1
box values 5.410um 87.140um 5.670um 87.400um
paint via1
box values 9.700um 87.140um 9.960um 87.400um
paint via1
box values 13.095um 95.760um 13.355um 96.020um
paint via1
box values 17.385um 95.760um 17.645um 96.020um
paint via1
box values 10.950um 88.060um 11.210um 88.320um
paint via1
box values 15.240um 87.140um 15.500um 87.400um
paint via1
box values 19.530um 88.060um 19.790um 88.320um
paint via1
box values 22.925um 95.760um 23.185um 96.020um
paint via1
box values 27.215um 95.760um 27.475um 96.020um
paint via1
box values 20.780um 87.600um 21.040um 87.860um
paint via1
box values 25.070um 87.140um 25.330um 87.400um
paint via1
box values 29.360um 87.600um 29.620um 87.860um
paint via1
box values 32.755um 95.760um 33.015um 96.020um
paint via1
box values 37.045um 95.760um 37.305um 96.020um
paint via1
box values 30.610um 88.060um 30.870um 88.320um
paint via1
box values 34.900um 87.140um 35.160um 87.400um
paint via1
box values 39.190um 88.060um 39.450um 88.320um
paint via1
box values 42.585um 95.760um 42.845um 96.020um
paint via1
box values 46.875um 95.760um 47.135um 96.020um
paint via1
box values 40.440um 87.600um 40.700um 87.860um
paint via1
box values 44.730um 87.140um 44.990um 87.400um
paint via1
box values 49.020um 87.600um 49.280um 87.860um
paint via1
box values 52.415um 96.220um 52.675um 96.480um
paint via1
box values 50.270um 87.140um 50.530um 87.400um
paint via1
box values 54.560um 87.140um 54.820um 87.400um
paint via1
box values 6.675um 107.700um 6.935um 107.960um
paint via1
box values 4.530um 97.020um 4.790um 97.280um
paint via1
box values 8.820um 97.020um 9.080um 97.280um
paint via1
box values 11.855um 107.240um 12.115um 107.500um
paint via1
box values 9.710um 97.940um 9.970um 98.200um
paint via1
box values 14.000um 97.480um 14.260um 97.740um
paint via1
box values 17.035um 107.240um 17.295um 107.500um
paint via1
box values 14.890um 98.860um 15.150um 99.120um
paint via1
box values 19.180um 99.780um 19.440um 100.040um
paint via1
box values 22.215um 107.240um 22.475um 107.500um
paint via1
box values 20.070um 98.400um 20.330um 98.660um
paint via1
box values 24.360um 99.320um 24.620um 99.580um
paint via1
box values 27.395um 107.240um 27.655um 107.500um
paint via1
box values 25.250um 97.940um 25.510um 98.200um
paint via1
box values 29.540um 97.480um 29.800um 97.740um
paint via1
box values 32.575um 107.240um 32.835um 107.500um
paint via1
box values 30.430um 97.940um 30.690um 98.200um
paint via1
box values 34.720um 97.480um 34.980um 97.740um
paint via1
box values 37.755um 107.240um 38.015um 107.500um
paint via1
box values 35.610um 98.860um 35.870um 99.120um
paint via1
box values 39.900um 99.780um 40.160um 100.040um
paint via1
box values 42.935um 107.240um 43.195um 107.500um
paint via1
box values 40.790um 98.400um 41.050um 98.660um
paint via1
box values 45.080um 99.320um 45.340um 99.580um
paint via1
box values 48.115um 107.240um 48.375um 107.500um
paint via1
box values 45.970um 97.940um 46.230um 98.200um
paint via1
box values 50.260um 97.480um 50.520um 97.740um
paint via1
box values 53.295um 107.700um 53.555um 107.960um
paint via1
box values 51.150um 97.020um 51.410um 97.280um
paint via1
box values 55.440um 97.020um 55.700um 97.280um
paint via1
box values 6.675um 119.180um 6.935um 119.440um
paint via1
box values 4.530um 108.500um 4.790um 108.760um
paint via1
box values 8.820um 108.500um 9.080um 108.760um
paint via1
box values 11.855um 118.720um 12.115um 118.980um
paint via1
box values 9.710um 109.420um 9.970um 109.680um
paint via1
box values 14.000um 108.960um 14.260um 109.220um
paint via1
box values 17.035um 118.720um 17.295um 118.980um
paint via1
box values 14.890um 110.340um 15.150um 110.600um
paint via1
box values 19.180um 110.800um 19.440um 111.060um
paint via1
box values 22.215um 118.720um 22.475um 118.980um
paint via1
box values 20.070um 111.260um 20.330um 111.520um
paint via1
box values 24.360um 109.880um 24.620um 110.140um
paint via1
box values 27.395um 118.720um 27.655um 118.980um
paint via1
box values 25.250um 109.420um 25.510um 109.680um
paint via1
box values 29.540um 108.960um 29.800um 109.220um
paint via1
box values 32.575um 118.720um 32.835um 118.980um
paint via1
box values 30.430um 109.420um 30.690um 109.680um
paint via1
box values 34.720um 108.960um 34.980um 109.220um
paint via1
box values 37.755um 118.720um 38.015um 118.980um
paint via1
box values 35.610um 110.340um 35.870um 110.600um
paint via1
box values 39.900um 110.800um 40.160um 111.060um
paint via1
box values 42.935um 118.720um 43.195um 118.980um
paint via1
box values 40.790um 111.260um 41.050um 111.520um
paint via1
box values 45.080um 109.880um 45.340um 110.140um
paint via1
box values 48.115um 118.720um 48.375um 118.980um
paint via1
box values 45.970um 109.420um 46.230um 109.680um
paint via1
box values 50.260um 108.960um 50.520um 109.220um
paint via1
box values 53.295um 119.180um 53.555um 119.440um
paint via1
box values 51.150um 108.500um 51.410um 108.760um
paint via1
box values 55.440um 108.500um 55.700um 108.760um
paint via1
box values 3.855um 119.980um 4.115um 120.240um
paint via1
box values 3.855um 150.480um 4.115um 150.740um
paint via1
box values 5.865um 120.440um 6.125um 120.700um
paint via1
box values 5.865um 150.020um 6.125um 150.280um
paint via1
box values 7.875um 120.900um 8.135um 121.160um
paint via1
box values 7.875um 149.560um 8.135um 149.820um
paint via1
box values 9.885um 121.360um 10.145um 121.620um
paint via1
box values 9.885um 149.100um 10.145um 149.360um
paint via1
box values 11.895um 120.440um 12.155um 120.700um
paint via1
box values 11.895um 148.640um 12.155um 148.900um
paint via1
box values 13.905um 120.900um 14.165um 121.160um
paint via1
box values 13.905um 148.180um 14.165um 148.440um
paint via1
box values 15.915um 120.440um 16.175um 120.700um
paint via1
box values 15.915um 148.640um 16.175um 148.900um
paint via1
box values 17.925um 120.900um 18.185um 121.160um
paint via1
box values 17.925um 148.180um 18.185um 148.440um
paint via1
box values 19.935um 120.440um 20.195um 120.700um
paint via1
box values 19.935um 148.640um 20.195um 148.900um
paint via1
box values 21.945um 120.900um 22.205um 121.160um
paint via1
box values 21.945um 148.180um 22.205um 148.440um
paint via1
box values 23.955um 121.360um 24.215um 121.620um
paint via1
box values 23.955um 147.720um 24.215um 147.980um
paint via1
box values 25.965um 120.900um 26.225um 121.160um
paint via1
box values 25.965um 148.640um 26.225um 148.900um
paint via1
box values 27.975um 121.360um 28.235um 121.620um
paint via1
box values 27.975um 148.180um 28.235um 148.440um
paint via1
box values 29.985um 120.440um 30.245um 120.700um
paint via1
box values 29.985um 147.720um 30.245um 147.980um
paint via1
box values 31.995um 121.360um 32.255um 121.620um
paint via1
box values 31.995um 149.560um 32.255um 149.820um
paint via1
box values 34.005um 120.900um 34.265um 121.160um
paint via1
box values 34.005um 150.020um 34.265um 150.280um
paint via1
box values 36.015um 120.440um 36.275um 120.700um
paint via1
box values 36.015um 149.100um 36.275um 149.360um
paint via1
box values 38.025um 120.900um 38.285um 121.160um
paint via1
box values 38.025um 149.560um 38.285um 149.820um
paint via1
box values 40.035um 120.440um 40.295um 120.700um
paint via1
box values 40.035um 150.020um 40.295um 150.280um
paint via1
box values 42.045um 120.900um 42.305um 121.160um
paint via1
box values 42.045um 149.560um 42.305um 149.820um
paint via1
box values 44.055um 120.440um 44.315um 120.700um
paint via1
box values 44.055um 150.020um 44.315um 150.280um
paint via1
box values 46.065um 120.900um 46.325um 121.160um
paint via1
box values 46.065um 149.560um 46.325um 149.820um
paint via1
box values 48.075um 120.440um 48.335um 120.700um
paint via1
box values 48.075um 150.020um 48.335um 150.280um
paint via1
box values 50.085um 119.980um 50.345um 120.240um
paint via1
box values 50.085um 149.100um 50.345um 149.360um
paint via1
box values 52.095um 119.980um 52.355um 120.240um
paint via1
box values 52.095um 149.560um 52.355um 149.820um
paint via1
box values 54.105um 119.980um 54.365um 120.240um
paint via1
box values 54.105um 150.020um 54.365um 150.280um
paint via1
box values 56.115um 119.980um 56.375um 120.240um
paint via1
box values 56.115um 150.480um 56.375um 150.740um
paint via1
box values 14.570um 3.370um 14.830um 3.630um
paint via1
box values 22.170um 3.370um 22.430um 3.630um
paint via1
box values 24.790um 2.910um 25.050um 3.170um
paint via1
box values 28.840um 2.910um 29.100um 3.170um
paint via1
box values 31.130um 2.910um 31.390um 3.170um
paint via1
box values 35.180um 2.910um 35.440um 3.170um
paint via1
box values 37.800um 3.370um 38.060um 3.630um
paint via1
box values 45.400um 3.370um 45.660um 3.630um
paint via1
box values 7.370um 14.220um 7.630um 14.480um
paint via1
box values 19.090um 14.220um 19.350um 14.480um
paint via1
box values 21.710um 13.760um 21.970um 14.020um
paint via1
box values 28.840um 13.760um 29.100um 14.020um
paint via1
box values 31.130um 13.760um 31.390um 14.020um
paint via1
box values 38.260um 13.760um 38.520um 14.020um
paint via1
box values 40.880um 14.220um 41.140um 14.480um
paint via1
box values 52.600um 14.220um 52.860um 14.480um
paint via1
box values 12.890um 26.140um 13.150um 26.400um
paint via1
box values 20.490um 26.140um 20.750um 26.400um
paint via1
box values 23.110um 25.680um 23.370um 25.940um
paint via1
box values 28.840um 25.680um 29.100um 25.940um
paint via1
box values 31.130um 25.680um 31.390um 25.940um
paint via1
box values 36.860um 25.680um 37.120um 25.940um
paint via1
box values 39.480um 26.140um 39.740um 26.400um
paint via1
box values 47.080um 26.140um 47.340um 26.400um
paint via1
box values 19.440um 36.270um 19.700um 36.530um
paint via1
box values 22.310um 36.270um 22.570um 36.530um
paint via1
box values 24.600um 36.270um 24.860um 36.530um
paint via1
box values 35.370um 36.270um 35.630um 36.530um
paint via1
box values 37.660um 36.270um 37.920um 36.530um
paint via1
box values 40.530um 36.270um 40.790um 36.530um
paint via1
box values 17.340um 43.710um 17.600um 43.970um
paint via1
box values 20.570um 43.710um 20.830um 43.970um
paint via1
box values 23.520um 43.710um 23.780um 43.970um
paint via1
box values 36.450um 43.710um 36.710um 43.970um
paint via1
box values 39.400um 43.710um 39.660um 43.970um
paint via1
box values 42.630um 43.710um 42.890um 43.970um
paint via1
box values 4.260um 52.560um 4.520um 52.820um
paint via1
box values 12.310um 52.560um 12.570um 52.820um
paint via1
box values 14.600um 52.560um 14.860um 52.820um
paint via1
box values 46.370um 52.560um 46.630um 52.820um
paint via1
box values 48.660um 52.560um 48.920um 52.820um
paint via1
box values 55.710um 52.560um 55.970um 52.820um
paint via1
box values 16.480um 67.590um 16.740um 67.850um
paint via1
box values 43.490um 67.590um 43.750um 67.850um
paint via1
box values 4.440um 77.260um 4.700um 77.520um
paint via1
box values 55.530um 77.260um 55.790um 77.520um
paint via1
box values 3.740um 97.020um 4.000um 97.280um
paint via1
box values 56.230um 97.020um 56.490um 97.280um
paint via1
box values 2.505um 119.980um 2.765um 120.240um
paint via1
box values 57.465um 119.980um 57.725um 120.240um
paint via1
box values 29.975um 107.690um 30.255um 107.970um
paint via2
box values 29.975um 108.490um 30.255um 108.770um
paint via2
box values 29.975um 97.010um 30.255um 97.290um
paint via2
box values 3.575um 2.900um 3.855um 3.180um
paint via2
box values 3.575um 13.750um 3.855um 14.030um
paint via2
box values 3.575um 25.670um 3.855um 25.950um
paint via2
box values 3.575um 36.260um 3.855um 36.540um
paint via2
box values 3.575um 42.900um 3.855um 43.180um
paint via2
box values 3.575um 51.750um 3.855um 52.030um
paint via2
box values 3.575um 52.550um 3.855um 52.830um
paint via2
box values 3.575um 65.400um 3.855um 65.680um
paint via2
box values 3.575um 66.200um 3.855um 66.480um
paint via2
box values 3.575um 97.010um 3.855um 97.290um
paint via2
box values 3.575um 119.170um 3.855um 119.450um
paint via2
box values 3.575um 119.970um 3.855um 120.250um
paint via2
box values 3.575um 150.470um 3.855um 150.750um
paint via2
box values 56.375um 2.900um 56.655um 3.180um
paint via2
box values 56.375um 13.750um 56.655um 14.030um
paint via2
box values 56.375um 25.670um 56.655um 25.950um
paint via2
box values 56.375um 36.260um 56.655um 36.540um
paint via2
box values 56.375um 42.900um 56.655um 43.180um
paint via2
box values 56.375um 51.750um 56.655um 52.030um
paint via2
box values 56.375um 52.550um 56.655um 52.830um
paint via2
box values 56.375um 65.400um 56.655um 65.680um
paint via2
box values 56.375um 66.200um 56.655um 66.480um
paint via2
box values 56.375um 97.010um 56.655um 97.290um
paint via2
box values 56.375um 119.170um 56.655um 119.450um
paint via2
box values 56.375um 119.970um 56.655um 120.250um
paint via2
box values 56.375um 150.470um 56.655um 150.750um
paint via2
box values 29.975um 86.330um 30.255um 86.610um
paint via2
box values 29.975um 87.130um 30.255um 87.410um
paint via2
box values 29.975um 77.250um 30.255um 77.530um
paint via2
box values 12.375um 3.360um 12.655um 3.640um
paint via2
box values 12.375um 14.210um 12.655um 14.490um
paint via2
box values 12.375um 26.130um 12.655um 26.410um
paint via2
box values 12.375um 42.440um 12.655um 42.720um
paint via2
box values 12.375um 43.700um 12.655um 43.980um
paint via2
box values 12.375um 51.290um 12.655um 51.570um
paint via2
box values 12.375um 67.580um 12.655um 67.860um
paint via2
box values 12.375um 77.250um 12.655um 77.530um
paint via2
box values 12.375um 96.210um 12.655um 96.490um
paint via2
box values 47.575um 3.360um 47.855um 3.640um
paint via2
box values 47.575um 14.210um 47.855um 14.490um
paint via2
box values 47.575um 26.130um 47.855um 26.410um
paint via2
box values 47.575um 42.440um 47.855um 42.720um
paint via2
box values 47.575um 43.700um 47.855um 43.980um
paint via2
box values 47.575um 51.290um 47.855um 51.570um
paint via2
box values 47.575um 67.580um 47.855um 67.860um
paint via2
box values 47.575um 77.250um 47.855um 77.530um
paint via2
box values 47.575um 96.210um 47.855um 96.490um
paint via2
box values 13.175um 55.310um 13.455um 55.590um
paint via2
box values 13.175um 64.020um 13.455um 64.300um
paint via2
box values 46.775um 55.310um 47.055um 55.590um
paint via2
box values 46.775um 64.020um 47.055um 64.300um
paint via2
box values 4.375um 24.870um 4.655um 25.150um
paint via2
box values 4.375um 53.010um 4.655um 53.290um
paint via2
box values 4.375um 66.660um 4.655um 66.940um
paint via2
box values 4.375um 76.450um 4.655um 76.730um
paint via2
box values 55.575um 24.870um 55.855um 25.150um
paint via2
box values 55.575um 53.010um 55.855um 53.290um
paint via2
box values 55.575um 66.660um 55.855um 66.940um
paint via2
box values 55.575um 76.450um 55.855um 76.730um
paint via2
box values 5.175um 24.410um 5.455um 24.690um
paint via2
box values 5.175um 53.930um 5.455um 54.210um
paint via2
box values 5.175um 64.940um 5.455um 65.220um
paint via2
box values 5.175um 67.120um 5.455um 67.400um
paint via2
box values 54.775um 24.410um 55.055um 24.690um
paint via2
box values 54.775um 53.930um 55.055um 54.210um
paint via2
box values 54.775um 64.940um 55.055um 65.220um
paint via2
box values 54.775um 67.120um 55.055um 67.400um
paint via2
box values 25.975um 26.590um 26.255um 26.870um
paint via2
box values 25.975um 37.640um 26.255um 37.920um
paint via2
box values 25.975um 41.520um 26.255um 41.800um
paint via2
box values 25.975um 45.080um 26.255um 45.360um
paint via2
box values 25.975um 50.370um 26.255um 50.650um
paint via2
box values 25.975um 54.850um 26.255um 55.130um
paint via2
box values 33.975um 26.590um 34.255um 26.870um
paint via2
box values 33.975um 37.640um 34.255um 37.920um
paint via2
box values 33.975um 41.980um 34.255um 42.260um
paint via2
box values 33.975um 45.080um 34.255um 45.360um
paint via2
box values 33.975um 50.830um 34.255um 51.110um
paint via2
box values 33.975um 54.850um 34.255um 55.130um
paint via2
box values 36.375um 35.460um 36.655um 35.740um
paint via2
box values 36.375um 36.720um 36.655um 37.000um
paint via2
box values 36.375um 44.160um 36.655um 44.440um
paint via2
box values 23.575um 35.460um 23.855um 35.740um
paint via2
box values 23.575um 37.180um 23.855um 37.460um
paint via2
box values 23.575um 44.620um 23.855um 44.900um
paint via2
box values 38.775um 23.950um 39.055um 24.230um
paint via2
box values 38.775um 27.050um 39.055um 27.330um
paint via2
box values 38.775um 35.000um 39.055um 35.280um
paint via2
box values 21.175um 23.950um 21.455um 24.230um
paint via2
box values 21.175um 27.050um 21.455um 27.330um
paint via2
box values 21.175um 34.540um 21.455um 34.820um
paint via2
box values 38.775um 12.950um 39.055um 13.230um
paint via2
box values 38.775um 15.130um 39.055um 15.410um
paint via2
box values 21.175um 12.950um 21.455um 13.230um
paint via2
box values 21.175um 15.130um 21.455um 15.410um
paint via2
box values 41.175um 4.740um 41.455um 5.020um
paint via2
box values 41.175um 12.490um 41.455um 12.770um
paint via2
box values 18.775um 4.740um 19.055um 5.020um
paint via2
box values 18.775um 12.490um 19.055um 12.770um
paint via2
box values 43.575um 4.280um 43.855um 4.560um
paint via2
box values 43.575um 12.490um 43.855um 12.770um
paint via2
box values 16.375um 4.280um 16.655um 4.560um
paint via2
box values 16.375um 12.490um 16.655um 12.770um
paint via2
box values 34.775um 87.590um 35.055um 87.870um
paint via2
box values 34.775um 77.710um 35.055um 77.990um
paint via2
box values 30.775um 3.820um 31.055um 4.100um
paint via2
box values 30.775um 77.710um 31.055um 77.990um
paint via2
box values 32.375um 108.950um 32.655um 109.230um
paint via2
box values 32.375um 97.470um 32.655um 97.750um
paint via2
box values 31.575um 75.990um 31.855um 76.270um
paint via2
box values 31.575um 97.470um 31.855um 97.750um
paint via2
box values 31.575um 149.090um 31.855um 149.370um
paint via2
box values 27.575um 109.410um 27.855um 109.690um
paint via2
box values 27.575um 97.930um 27.855um 98.210um
paint via2
box values 29.175um 85.870um 29.455um 86.150um
paint via2
box values 29.175um 88.050um 29.455um 88.330um
paint via2
box values 29.175um 78.170um 29.455um 78.450um
paint via2
box values 28.375um 78.170um 28.655um 78.450um
paint via2
box values 28.375um 95.750um 28.655um 96.030um
paint via2
box values 28.375um 97.930um 28.655um 98.210um
paint via2
box values 29.175um 63.560um 29.455um 63.840um
paint via2
box values 29.175um 68.040um 29.455um 68.320um
paint via2
box values 31.575um 64.480um 31.855um 64.760um
paint via2
box values 31.575um 68.500um 31.855um 68.780um
paint via2
box values 26.775um 75.990um 27.055um 76.270um
paint via2
box values 29.175um 107.230um 29.455um 107.510um
paint via2
box values 29.175um 118.710um 29.455um 118.990um
paint via2
box values 35.575um 54.390um 35.855um 54.670um
paint via2
box values 35.575um 68.040um 35.855um 68.320um
paint via2
box values 35.575um 118.710um 35.855um 118.990um
paint via2
box values 30.775um 110.790um 31.055um 111.070um
paint via2
box values 30.775um 99.310um 31.055um 99.590um
paint via2
box values 25.975um 99.310um 26.255um 99.590um
paint via2
box values 25.975um 149.550um 26.255um 149.830um
paint via2
box values 34.775um 109.870um 35.055um 110.150um
paint via2
box values 34.775um 99.770um 35.055um 100.050um
paint via2
box values 25.175um 99.770um 25.455um 100.050um
paint via2
box values 25.175um 150.010um 25.455um 150.290um
paint via2
box values 33.175um 111.250um 33.455um 111.530um
paint via2
box values 33.175um 98.850um 33.455um 99.130um
paint via2
box values 45.175um 3.820um 45.455um 4.100um
paint via2
box values 45.175um 98.850um 45.455um 99.130um
paint via2
box values 24.375um 110.330um 24.655um 110.610um
paint via2
box values 24.375um 98.390um 24.655um 98.670um
paint via2
box values 14.775um 3.820um 15.055um 4.100um
paint via2
box values 14.775um 98.390um 15.055um 98.670um
paint via2
box values 37.975um 54.850um 38.255um 55.130um
paint via2
box values 37.975um 68.500um 38.255um 68.780um
paint via2
box values 37.975um 75.990um 38.255um 76.270um
paint via2
box values 49.175um 120.890um 49.455um 121.170um
paint via2
box values 49.175um 149.550um 49.455um 149.830um
paint via2
box values 50.775um 120.430um 51.055um 120.710um
paint via2
box values 50.775um 150.010um 51.055um 150.290um
paint via2
box values 1.000um 1.000um 59.230um 1.290um
paint mvpsd
box values 1.000um 152.360um 59.230um 152.650um
paint mvpsd
box values 1.000um 1.000um 1.290um 152.650um
paint mvpsd
box values 58.940um 1.000um 59.230um 152.650um
paint mvpsd
box values 1.060um 1.060um 59.170um 1.230um
paint li
box values 1.060um 152.420um 59.170um 152.590um
paint li
box values 1.060um 1.060um 1.230um 152.590um
paint li
box values 59.000um 1.060um 59.170um 152.590um
paint li
box values 1.000um 1.000um 1.290um 1.290um
paint li
box values 1.030um 1.000um 1.260um 1.290um
paint m1
box values 58.940um 1.000um 59.230um 1.290um
paint li
box values 58.970um 1.000um 59.200um 1.290um
paint m1
box values 1.000um 1.000um 59.230um 1.290um
paint m1
box values 1.000um 152.360um 59.230um 152.650um
paint m1
box values 1.000um 1.000um 1.290um 152.650um
paint m1
box values 58.940um 1.000um 59.230um 152.650um
paint m1
box values 3.530um 0.995um 4.475um 1.295um
paint m2
box values 56.330um 0.995um 57.275um 1.295um
paint m2
box values 1.600um 1.060um 58.630um 1.230um
paint mvpsc
box values 1.600um 152.420um 58.630um 152.590um
paint mvpsc
box values 1.060um 1.600um 1.230um 152.050um
paint mvpsc
box values 59.000um 1.600um 59.170um 152.050um
paint mvpsc
box values 1.060um 1.060um 1.230um 1.230um
paint mcon
box values 59.000um 1.060um 59.170um 1.230um
paint mcon
box values 1.600um 1.060um 58.630um 1.230um
paint mcon
box values 1.600um 152.420um 58.630um 152.590um
paint mcon
box values 1.060um 1.600um 1.230um 152.050um
paint mcon
box values 59.000um 1.600um 59.170um 152.050um
paint mcon
box values 3.575um 1.005um 3.855um 1.285um
paint via2
box values 4.185um 1.015um 4.445um 1.275um
paint via1
box values 56.375um 1.005um 56.655um 1.285um
paint via2
box values 56.985um 1.015um 57.245um 1.275um
paint via1

box values 3.515um 0.000um 3.915um 0.600um
label vss c metal3
port make 2
box values 12.315um 0.000um 12.715um 0.600um
label vdda c metal3
port make 1
box values 13.115um 0.000um 13.515um 0.600um
label ibias c metal3
port make 9
box values 25.915um 0.000um 26.315um 0.600um
label inp c metal3
port make 3
box values 33.915um 0.000um 34.315um 0.600um
label inn c metal3
port make 4
box values 43.515um 0.000um 43.915um 0.600um
label drvn c metal3
port make 8
box values 16.315um 0.000um 16.715um 0.600um
label drvp c metal3
port make 7
box values 26.715um 153.050um 27.115um 153.650um
label vref c metal3
port make 10
box values 45.115um 0.000um 45.515um 0.600um
label sump c metal3
port make 5
box values 14.715um 0.000um 15.115um 0.600um
label sumn c metal3
port make 6

gds write [file join $root build/gds/current_comparator.gds]
quit -noprompt
