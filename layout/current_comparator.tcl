# current_comparator layout, written by arrhythmic_sizer
if {[file tail [pwd]] ne "magic"} {
    puts stderr "run this script from build/magic"
    exit 1
}
set root [file normalize ../..]
drc off
load current_comparator
box values 0 0 0 0

box values 4.965um 6.630um 4.965um 6.630um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 4.2
dict set params l 4.2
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
dict set params w 4.2
dict set params l 4.2
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cln_0 {*}$params
select cell cln_0
sideways
select clear
box values 8.145um 16.960um 8.145um 16.960um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 1
dict set params nf 6
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mspp {*}$params
box values 17.135um 16.960um 17.135um 16.960um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mwpp {*}$params
box values 22.485um 16.960um 22.485um 16.960um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mwnp {*}$params
box values 24.165um 16.960um 24.165um 16.960um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 1
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 msnp {*}$params
box values 31.905um 16.960um 31.905um 16.960um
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
box values 36.665um 16.960um 36.665um 16.960um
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
box values 41.655um 16.960um 41.655um 16.960um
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
box values 43.695um 16.960um 43.695um 16.960um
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
box values 13.665um 28.880um 13.665um 28.880um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mfpp {*}$params
box values 16.495um 28.880um 16.495um 28.880um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mlap {*}$params
box values 18.535um 28.880um 18.535um 28.880um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mlbp {*}$params
box values 23.885um 28.880um 23.885um 28.880um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mfnp {*}$params
box values 25.565um 28.880um 25.565um 28.880um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mlcp {*}$params
box values 27.245um 28.880um 27.245um 28.880um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mldp {*}$params
box values 31.905um 28.880um 31.905um 28.880um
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
box values 33.585um 28.880um 33.585um 28.880um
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
box values 35.265um 28.880um 35.265um 28.880um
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
box values 40.255um 28.880um 40.255um 28.880um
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
box values 42.295um 28.880um 42.295um 28.880um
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
box values 44.335um 28.880um 44.335um 28.880um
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
box values 20.215um 39.470um 20.215um 39.470um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.42
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mtnp {*}$params
box values 25.375um 39.470um 25.375um 39.470um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 inputs_dummy0 {*}$params
box values 27.055um 39.470um 27.055um 39.470um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 miap_0 {*}$params
box values 28.735um 39.470um 28.735um 39.470um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mian_0 {*}$params
box values 30.415um 39.470um 30.415um 39.470um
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
box values 32.095um 39.470um 32.095um 39.470um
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
box values 33.775um 39.470um 33.775um 39.470um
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
box values 38.435um 39.470um 38.435um 39.470um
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
box values 18.115um 46.910um 18.115um 46.910um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 0.42
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mtpp {*}$params
box values 24.295um 46.910um 24.295um 46.910um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 inverters_dummy0 {*}$params
box values 26.335um 46.910um 26.335um 46.910um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mibp_0 {*}$params
box values 28.375um 46.910um 28.375um 46.910um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mibn_0 {*}$params
box values 30.415um 46.910um 30.415um 46.910um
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
box values 32.455um 46.910um 32.455um 46.910um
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
box values 34.495um 46.910um 34.495um 46.910um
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
box values 40.175um 46.910um 40.175um 46.910um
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
box values 5.035um 57.140um 5.035um 57.140um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mot_0 {*}$params
box values 10.215um 57.140um 10.215um 57.140um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mbn {*}$params
box values 15.375um 57.140um 15.375um 57.140um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy0 {*}$params
box values 20.555um 57.140um 20.555um 57.140um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mbi_0 {*}$params
box values 25.735um 57.140um 25.735um 57.140um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 3.75
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mhp_0 {*}$params
box values 30.915um 57.140um 30.915um 57.140um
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
box values 36.095um 57.140um 36.095um 57.140um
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
box values 41.275um 57.140um 41.275um 57.140um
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
box values 49.435um 57.140um 49.435um 57.140um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 moa {*}$params
box values 52.615um 57.140um 52.615um 57.140um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mob {*}$params
box values 17.255um 70.330um 17.255um 70.330um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mbp {*}$params
box values 19.795um 70.330um 19.795um 70.330um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mbq {*}$params
box values 22.335um 70.330um 22.335um 70.330um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mua {*}$params
box values 24.875um 70.330um 24.875um 70.330um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mub {*}$params
box values 27.415um 70.330um 27.415um 70.330um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mfa {*}$params
box values 29.955um 70.330um 29.955um 70.330um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mfb {*}$params
box values 32.495um 70.330um 32.495um 70.330um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 moc {*}$params
box values 38.035um 70.330um 38.035um 70.330um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mod {*}$params
box values 5.215um 80.000um 5.215um 80.000um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 source_dummy0 {*}$params
box values 10.755um 80.000um 10.755um 80.000um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_0 {*}$params
box values 20.585um 80.000um 20.585um 80.000um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_0 {*}$params
box values 30.415um 80.000um 30.415um 80.000um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_1 {*}$params
box values 40.245um 80.000um 40.245um 80.000um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_1 {*}$params
box values 50.075um 80.000um 50.075um 80.000um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 source_dummy1 {*}$params
box values 5.215um 89.090um 5.215um 89.090um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 source_dummy2 {*}$params
box values 10.755um 89.090um 10.755um 89.090um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_2 {*}$params
box values 20.585um 89.090um 20.585um 89.090um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_2 {*}$params
box values 30.415um 89.090um 30.415um 89.090um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_3 {*}$params
box values 40.245um 89.090um 40.245um 89.090um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_3 {*}$params
box values 50.075um 89.090um 50.075um 89.090um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 source_dummy3 {*}$params
box values 4.515um 101.600um 4.515um 101.600um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy0 {*}$params
box values 9.695um 101.600um 9.695um 101.600um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_0 {*}$params
box values 14.875um 101.600um 14.875um 101.600um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_0 {*}$params
box values 20.055um 101.600um 20.055um 101.600um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_0 {*}$params
box values 25.235um 101.600um 25.235um 101.600um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_1 {*}$params
box values 30.415um 101.600um 30.415um 101.600um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_2 {*}$params
box values 35.595um 101.600um 35.595um 101.600um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_1 {*}$params
box values 40.775um 101.600um 40.775um 101.600um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_1 {*}$params
box values 45.955um 101.600um 45.955um 101.600um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_3 {*}$params
box values 51.135um 101.600um 51.135um 101.600um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy1 {*}$params
box values 4.515um 112.290um 4.515um 112.290um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy2 {*}$params
box values 9.695um 112.290um 9.695um 112.290um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_4 {*}$params
box values 14.875um 112.290um 14.875um 112.290um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_2 {*}$params
box values 20.055um 112.290um 20.055um 112.290um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_2 {*}$params
box values 25.235um 112.290um 25.235um 112.290um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_5 {*}$params
box values 30.415um 112.290um 30.415um 112.290um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_6 {*}$params
box values 35.595um 112.290um 35.595um 112.290um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_3 {*}$params
box values 40.775um 112.290um 40.775um 112.290um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_3 {*}$params
box values 45.955um 112.290um 45.955um 112.290um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_7 {*}$params
box values 51.135um 112.290um 51.135um 112.290um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy3 {*}$params
box values 3.280um 123.180um 3.280um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 chains_dummy0 {*}$params
box values 5.290um 123.180um 5.290um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_0 {*}$params
box values 7.300um 123.180um 7.300um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_0 {*}$params
box values 9.310um 123.180um 9.310um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_0 {*}$params
box values 11.320um 123.180um 11.320um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_1 {*}$params
box values 13.330um 123.180um 13.330um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_1 {*}$params
box values 15.340um 123.180um 15.340um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_2 {*}$params
box values 17.350um 123.180um 17.350um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_2 {*}$params
box values 19.360um 123.180um 19.360um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_3 {*}$params
box values 21.370um 123.180um 21.370um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_3 {*}$params
box values 23.380um 123.180um 23.380um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_1 {*}$params
box values 25.390um 123.180um 25.390um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_4 {*}$params
box values 27.400um 123.180um 27.400um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_4 {*}$params
box values 29.410um 123.180um 29.410um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_2 {*}$params
box values 31.420um 123.180um 31.420um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_5 {*}$params
box values 33.430um 123.180um 33.430um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_5 {*}$params
box values 35.440um 123.180um 35.440um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_3 {*}$params
box values 37.450um 123.180um 37.450um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_6 {*}$params
box values 39.460um 123.180um 39.460um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_6 {*}$params
box values 41.470um 123.180um 41.470um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_7 {*}$params
box values 43.480um 123.180um 43.480um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_7 {*}$params
box values 45.490um 123.180um 45.490um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_8 {*}$params
box values 47.500um 123.180um 47.500um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_8 {*}$params
box values 49.510um 123.180um 49.510um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_4 {*}$params
box values 51.520um 123.180um 51.520um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_9 {*}$params
box values 53.530um 123.180um 53.530um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_9 {*}$params
box values 55.540um 123.180um 55.540um 123.180um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 chains_dummy1 {*}$params

box values 16.135um 76.260um 44.095um 78.880um
paint nwell
box values 37.055um 45.790um 39.055um 49.260um
paint nwell
box values 21.175um 45.790um 23.175um 49.260um
paint nwell
box values 4.095um 78.880um 56.135um 96.020um
paint nwell
box values 16.135um 69.210um 44.095um 76.260um
paint nwell
box values 39.055um 45.790um 43.235um 49.260um
paint nwell
box values 23.175um 45.790um 37.055um 50.640um
paint nwell
box values 16.995um 45.790um 21.175um 49.260um
paint nwell
box values 39.135um 27.760um 47.685um 34.810um
paint nwell
box values 12.545um 27.760um 21.095um 34.810um
paint nwell
box values 40.535um 15.840um 53.205um 24.220um
paint nwell
box values 7.025um 15.840um 19.695um 24.220um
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
box values 7.355um 16.170um 19.365um 16.460um
paint mvnsd
box values 7.355um 23.600um 19.365um 23.890um
paint mvnsd
box values 7.355um 16.170um 7.645um 23.890um
paint mvnsd
box values 19.075um 16.170um 19.365um 23.890um
paint mvnsd
box values 7.415um 16.230um 19.305um 16.400um
paint li
box values 7.415um 23.660um 19.305um 23.830um
paint li
box values 7.415um 16.230um 7.585um 23.830um
paint li
box values 19.135um 16.230um 19.305um 23.830um
paint li
box values 7.355um 16.170um 7.645um 16.460um
paint li
box values 7.385um 16.170um 7.615um 16.460um
paint m1
box values 19.075um 16.170um 19.365um 16.460um
paint li
box values 19.105um 16.170um 19.335um 16.460um
paint m1
box values 21.695um 16.170um 29.115um 16.460um
paint mvpsd
box values 21.695um 23.360um 29.115um 23.650um
paint mvpsd
box values 21.695um 16.170um 21.985um 23.650um
paint mvpsd
box values 28.825um 16.170um 29.115um 23.650um
paint mvpsd
box values 21.755um 16.230um 29.055um 16.400um
paint li
box values 21.755um 23.420um 29.055um 23.590um
paint li
box values 21.755um 16.230um 21.925um 23.590um
paint li
box values 28.885um 16.230um 29.055um 23.590um
paint li
box values 21.695um 16.170um 21.985um 16.460um
paint li
box values 21.725um 16.170um 21.955um 16.460um
paint m1
box values 28.825um 16.170um 29.115um 16.460um
paint li
box values 28.855um 16.170um 29.085um 16.460um
paint m1
box values 31.115um 16.170um 38.535um 16.460um
paint mvpsd
box values 31.115um 23.360um 38.535um 23.650um
paint mvpsd
box values 31.115um 16.170um 31.405um 23.650um
paint mvpsd
box values 38.245um 16.170um 38.535um 23.650um
paint mvpsd
box values 31.175um 16.230um 38.475um 16.400um
paint li
box values 31.175um 23.420um 38.475um 23.590um
paint li
box values 31.175um 16.230um 31.345um 23.590um
paint li
box values 38.305um 16.230um 38.475um 23.590um
paint li
box values 31.115um 16.170um 31.405um 16.460um
paint li
box values 31.145um 16.170um 31.375um 16.460um
paint m1
box values 38.245um 16.170um 38.535um 16.460um
paint li
box values 38.275um 16.170um 38.505um 16.460um
paint m1
box values 40.865um 16.170um 52.875um 16.460um
paint mvnsd
box values 40.865um 23.600um 52.875um 23.890um
paint mvnsd
box values 40.865um 16.170um 41.155um 23.890um
paint mvnsd
box values 52.585um 16.170um 52.875um 23.890um
paint mvnsd
box values 40.925um 16.230um 52.815um 16.400um
paint li
box values 40.925um 23.660um 52.815um 23.830um
paint li
box values 40.925um 16.230um 41.095um 23.830um
paint li
box values 52.645um 16.230um 52.815um 23.830um
paint li
box values 40.865um 16.170um 41.155um 16.460um
paint li
box values 40.895um 16.170um 41.125um 16.460um
paint m1
box values 52.585um 16.170um 52.875um 16.460um
paint li
box values 52.615um 16.170um 52.845um 16.460um
paint m1
box values 12.875um 28.090um 20.765um 28.380um
paint mvnsd
box values 12.875um 34.190um 20.765um 34.480um
paint mvnsd
box values 12.875um 28.090um 13.165um 34.480um
paint mvnsd
box values 20.475um 28.090um 20.765um 34.480um
paint mvnsd
box values 12.935um 28.150um 20.705um 28.320um
paint li
box values 12.935um 34.250um 20.705um 34.420um
paint li
box values 12.935um 28.150um 13.105um 34.420um
paint li
box values 20.535um 28.150um 20.705um 34.420um
paint li
box values 12.875um 28.090um 13.165um 28.380um
paint li
box values 12.905um 28.090um 13.135um 28.380um
paint m1
box values 20.475um 28.090um 20.765um 28.380um
paint li
box values 20.505um 28.090um 20.735um 28.380um
paint m1
box values 23.095um 28.090um 29.115um 28.380um
paint mvpsd
box values 23.095um 33.950um 29.115um 34.240um
paint mvpsd
box values 23.095um 28.090um 23.385um 34.240um
paint mvpsd
box values 28.825um 28.090um 29.115um 34.240um
paint mvpsd
box values 23.155um 28.150um 29.055um 28.320um
paint li
box values 23.155um 34.010um 29.055um 34.180um
paint li
box values 23.155um 28.150um 23.325um 34.180um
paint li
box values 28.885um 28.150um 29.055um 34.180um
paint li
box values 23.095um 28.090um 23.385um 28.380um
paint li
box values 23.125um 28.090um 23.355um 28.380um
paint m1
box values 28.825um 28.090um 29.115um 28.380um
paint li
box values 28.855um 28.090um 29.085um 28.380um
paint m1
box values 31.115um 28.090um 37.135um 28.380um
paint mvpsd
box values 31.115um 33.950um 37.135um 34.240um
paint mvpsd
box values 31.115um 28.090um 31.405um 34.240um
paint mvpsd
box values 36.845um 28.090um 37.135um 34.240um
paint mvpsd
box values 31.175um 28.150um 37.075um 28.320um
paint li
box values 31.175um 34.010um 37.075um 34.180um
paint li
box values 31.175um 28.150um 31.345um 34.180um
paint li
box values 36.905um 28.150um 37.075um 34.180um
paint li
box values 31.115um 28.090um 31.405um 28.380um
paint li
box values 31.145um 28.090um 31.375um 28.380um
paint m1
box values 36.845um 28.090um 37.135um 28.380um
paint li
box values 36.875um 28.090um 37.105um 28.380um
paint m1
box values 39.465um 28.090um 47.355um 28.380um
paint mvnsd
box values 39.465um 34.190um 47.355um 34.480um
paint mvnsd
box values 39.465um 28.090um 39.755um 34.480um
paint mvnsd
box values 47.065um 28.090um 47.355um 34.480um
paint mvnsd
box values 39.525um 28.150um 47.295um 28.320um
paint li
box values 39.525um 34.250um 47.295um 34.420um
paint li
box values 39.525um 28.150um 39.695um 34.420um
paint li
box values 47.125um 28.150um 47.295um 34.420um
paint li
box values 39.465um 28.090um 39.755um 28.380um
paint li
box values 39.495um 28.090um 39.725um 28.380um
paint m1
box values 47.065um 28.090um 47.355um 28.380um
paint li
box values 47.095um 28.090um 47.325um 28.380um
paint m1
box values 19.425um 38.680um 22.585um 38.970um
paint mvpsd
box values 19.425um 40.960um 22.585um 41.250um
paint mvpsd
box values 19.425um 38.680um 19.715um 41.250um
paint mvpsd
box values 22.295um 38.680um 22.585um 41.250um
paint mvpsd
box values 19.485um 38.740um 22.525um 38.910um
paint li
box values 19.485um 41.020um 22.525um 41.190um
paint li
box values 19.485um 38.740um 19.655um 41.190um
paint li
box values 22.355um 38.740um 22.525um 41.190um
paint li
box values 19.425um 38.680um 19.715um 38.970um
paint li
box values 19.455um 38.680um 19.685um 38.970um
paint m1
box values 22.295um 38.680um 22.585um 38.970um
paint li
box values 22.325um 38.680um 22.555um 38.970um
paint m1
box values 24.585um 38.680um 35.645um 38.970um
paint mvpsd
box values 24.585um 41.170um 35.645um 41.460um
paint mvpsd
box values 24.585um 38.680um 24.875um 41.460um
paint mvpsd
box values 35.355um 38.680um 35.645um 41.460um
paint mvpsd
box values 24.645um 38.740um 35.585um 38.910um
paint li
box values 24.645um 41.230um 35.585um 41.400um
paint li
box values 24.645um 38.740um 24.815um 41.400um
paint li
box values 35.415um 38.740um 35.585um 41.400um
paint li
box values 24.585um 38.680um 24.875um 38.970um
paint li
box values 24.615um 38.680um 24.845um 38.970um
paint m1
box values 35.355um 38.680um 35.645um 38.970um
paint li
box values 35.385um 38.680um 35.615um 38.970um
paint m1
box values 37.645um 38.680um 40.805um 38.970um
paint mvpsd
box values 37.645um 40.960um 40.805um 41.250um
paint mvpsd
box values 37.645um 38.680um 37.935um 41.250um
paint mvpsd
box values 40.515um 38.680um 40.805um 41.250um
paint mvpsd
box values 37.705um 38.740um 40.745um 38.910um
paint li
box values 37.705um 41.020um 40.745um 41.190um
paint li
box values 37.705um 38.740um 37.875um 41.190um
paint li
box values 40.575um 38.740um 40.745um 41.190um
paint li
box values 37.645um 38.680um 37.935um 38.970um
paint li
box values 37.675um 38.680um 37.905um 38.970um
paint m1
box values 40.515um 38.680um 40.805um 38.970um
paint li
box values 40.545um 38.680um 40.775um 38.970um
paint m1
box values 17.325um 46.120um 20.845um 46.410um
paint mvnsd
box values 17.325um 48.640um 20.845um 48.930um
paint mvnsd
box values 17.325um 46.120um 17.615um 48.930um
paint mvnsd
box values 20.555um 46.120um 20.845um 48.930um
paint mvnsd
box values 17.385um 46.180um 20.785um 46.350um
paint li
box values 17.385um 48.700um 20.785um 48.870um
paint li
box values 17.385um 46.180um 17.555um 48.870um
paint li
box values 20.615um 46.180um 20.785um 48.870um
paint li
box values 17.325um 46.120um 17.615um 46.410um
paint li
box values 17.355um 46.120um 17.585um 46.410um
paint m1
box values 20.555um 46.120um 20.845um 46.410um
paint li
box values 20.585um 46.120um 20.815um 46.410um
paint m1
box values 23.505um 46.120um 36.725um 46.410um
paint mvnsd
box values 23.505um 50.020um 36.725um 50.310um
paint mvnsd
box values 23.505um 46.120um 23.795um 50.310um
paint mvnsd
box values 36.435um 46.120um 36.725um 50.310um
paint mvnsd
box values 23.565um 46.180um 36.665um 46.350um
paint li
box values 23.565um 50.080um 36.665um 50.250um
paint li
box values 23.565um 46.180um 23.735um 50.250um
paint li
box values 36.495um 46.180um 36.665um 50.250um
paint li
box values 23.505um 46.120um 23.795um 46.410um
paint li
box values 23.535um 46.120um 23.765um 46.410um
paint m1
box values 36.435um 46.120um 36.725um 46.410um
paint li
box values 36.465um 46.120um 36.695um 46.410um
paint m1
box values 39.385um 46.120um 42.905um 46.410um
paint mvnsd
box values 39.385um 48.640um 42.905um 48.930um
paint mvnsd
box values 39.385um 46.120um 39.675um 48.930um
paint mvnsd
box values 42.615um 46.120um 42.905um 48.930um
paint mvnsd
box values 39.445um 46.180um 42.845um 46.350um
paint li
box values 39.445um 48.700um 42.845um 48.870um
paint li
box values 39.445um 46.180um 39.615um 48.870um
paint li
box values 42.675um 46.180um 42.845um 48.870um
paint li
box values 39.385um 46.120um 39.675um 46.410um
paint li
box values 39.415um 46.120um 39.645um 46.410um
paint m1
box values 42.615um 46.120um 42.905um 46.410um
paint li
box values 42.645um 46.120um 42.875um 46.410um
paint m1
box values 4.245um 56.350um 12.585um 56.640um
paint mvpsd
box values 4.245um 63.210um 12.585um 63.500um
paint mvpsd
box values 4.245um 56.350um 4.535um 63.500um
paint mvpsd
box values 12.295um 56.350um 12.585um 63.500um
paint mvpsd
box values 4.305um 56.410um 12.525um 56.580um
paint li
box values 4.305um 63.270um 12.525um 63.440um
paint li
box values 4.305um 56.410um 4.475um 63.440um
paint li
box values 12.355um 56.410um 12.525um 63.440um
paint li
box values 4.245um 56.350um 4.535um 56.640um
paint li
box values 4.275um 56.350um 4.505um 56.640um
paint m1
box values 12.295um 56.350um 12.585um 56.640um
paint li
box values 12.325um 56.350um 12.555um 56.640um
paint m1
box values 14.585um 56.350um 46.645um 56.640um
paint mvpsd
box values 14.585um 63.210um 46.645um 63.500um
paint mvpsd
box values 14.585um 56.350um 14.875um 63.500um
paint mvpsd
box values 46.355um 56.350um 46.645um 63.500um
paint mvpsd
box values 14.645um 56.410um 46.585um 56.580um
paint li
box values 14.645um 63.270um 46.585um 63.440um
paint li
box values 14.645um 56.410um 14.815um 63.440um
paint li
box values 46.415um 56.410um 46.585um 63.440um
paint li
box values 14.585um 56.350um 14.875um 56.640um
paint li
box values 14.615um 56.350um 14.845um 56.640um
paint m1
box values 46.355um 56.350um 46.645um 56.640um
paint li
box values 46.385um 56.350um 46.615um 56.640um
paint m1
box values 48.645um 56.350um 55.985um 56.640um
paint mvpsd
box values 48.645um 62.210um 55.985um 62.500um
paint mvpsd
box values 48.645um 56.350um 48.935um 62.500um
paint mvpsd
box values 55.695um 56.350um 55.985um 62.500um
paint mvpsd
box values 48.705um 56.410um 55.925um 56.580um
paint li
box values 48.705um 62.270um 55.925um 62.440um
paint li
box values 48.705um 56.410um 48.875um 62.440um
paint li
box values 55.755um 56.410um 55.925um 62.440um
paint li
box values 48.645um 56.350um 48.935um 56.640um
paint li
box values 48.675um 56.350um 48.905um 56.640um
paint m1
box values 55.695um 56.350um 55.985um 56.640um
paint li
box values 55.725um 56.350um 55.955um 56.640um
paint m1
box values 16.465um 69.540um 43.765um 69.830um
paint mvnsd
box values 16.465um 75.640um 43.765um 75.930um
paint mvnsd
box values 16.465um 69.540um 16.755um 75.930um
paint mvnsd
box values 43.475um 69.540um 43.765um 75.930um
paint mvnsd
box values 16.525um 69.600um 43.705um 69.770um
paint li
box values 16.525um 75.700um 43.705um 75.870um
paint li
box values 16.525um 69.600um 16.695um 75.870um
paint li
box values 43.535um 69.600um 43.705um 75.870um
paint li
box values 16.465um 69.540um 16.755um 69.830um
paint li
box values 16.495um 69.540um 16.725um 69.830um
paint m1
box values 43.475um 69.540um 43.765um 69.830um
paint li
box values 43.505um 69.540um 43.735um 69.830um
paint m1
box values 4.425um 79.210um 55.805um 79.500um
paint mvnsd
box values 4.425um 95.400um 55.805um 95.690um
paint mvnsd
box values 4.425um 79.210um 4.715um 95.690um
paint mvnsd
box values 55.515um 79.210um 55.805um 95.690um
paint mvnsd
box values 4.485um 79.270um 55.745um 79.440um
paint li
box values 4.485um 95.460um 55.745um 95.630um
paint li
box values 4.485um 79.270um 4.655um 95.630um
paint li
box values 55.575um 79.270um 55.745um 95.630um
paint li
box values 4.425um 79.210um 4.715um 79.500um
paint li
box values 4.455um 79.210um 4.685um 79.500um
paint m1
box values 55.515um 79.210um 55.805um 79.500um
paint li
box values 55.545um 79.210um 55.775um 79.500um
paint m1
box values 3.725um 100.810um 56.505um 101.100um
paint mvpsd
box values 3.725um 118.360um 56.505um 118.650um
paint mvpsd
box values 3.725um 100.810um 4.015um 118.650um
paint mvpsd
box values 56.215um 100.810um 56.505um 118.650um
paint mvpsd
box values 3.785um 100.870um 56.445um 101.040um
paint li
box values 3.785um 118.420um 56.445um 118.590um
paint li
box values 3.785um 100.870um 3.955um 118.590um
paint li
box values 56.275um 100.870um 56.445um 118.590um
paint li
box values 3.725um 100.810um 4.015um 101.100um
paint li
box values 3.755um 100.810um 3.985um 101.100um
paint m1
box values 56.215um 100.810um 56.505um 101.100um
paint li
box values 56.245um 100.810um 56.475um 101.100um
paint m1
box values 2.490um 122.390um 57.740um 122.680um
paint psd
box values 2.490um 147.360um 57.740um 147.650um
paint psd
box values 2.490um 122.390um 2.780um 147.650um
paint psd
box values 57.450um 122.390um 57.740um 147.650um
paint psd
box values 2.550um 122.450um 57.680um 122.620um
paint li
box values 2.550um 147.420um 57.680um 147.590um
paint li
box values 2.550um 122.450um 2.720um 147.590um
paint li
box values 57.510um 122.450um 57.680um 147.590um
paint li
box values 2.490um 122.390um 2.780um 122.680um
paint li
box values 2.520um 122.390um 2.750um 122.680um
paint m1
box values 57.450um 122.390um 57.740um 122.680um
paint li
box values 57.480um 122.390um 57.710um 122.680um
paint m1
box values 4.425um 87.305um 55.805um 87.595um
paint mvnsd
box values 4.485um 87.365um 55.745um 87.535um
paint li
box values 3.725um 109.585um 56.505um 109.875um
paint mvpsd
box values 3.785um 109.645um 56.445um 109.815um
paint li
box values 6.665um 10.735um 7.165um 13.690um
paint m4
box values 6.665um 13.190um 7.165um 13.690um
paint m3
box values 7.515um 2.840um 7.915um 6.730um
paint m3
box values 15.935um 10.865um 16.195um 13.140um
paint m1
box values 15.935um 12.820um 16.195um 13.140um
paint m1
box values 15.555um 3.800um 15.785um 6.630um
paint m1
box values 15.540um 3.800um 15.800um 4.120um
paint m1
box values 16.345um 3.800um 16.575um 6.630um
paint m1
box values 16.330um 3.800um 16.590um 4.120um
paint m1
box values 17.975um 10.865um 18.235um 13.140um
paint m1
box values 17.975um 12.820um 18.235um 13.140um
paint m1
box values 18.765um 10.865um 19.025um 13.140um
paint m1
box values 18.765um 12.820um 19.025um 13.140um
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
box values 20.805um 10.865um 21.065um 13.600um
paint m1
box values 20.805um 13.280um 21.065um 13.600um
paint m1
box values 20.425um 4.720um 20.655um 6.630um
paint m1
box values 20.410um 4.720um 20.670um 5.040um
paint m1
box values 21.215um 3.340um 21.445um 6.630um
paint m1
box values 21.200um 3.340um 21.460um 3.660um
paint m1
box values 25.975um 10.640um 26.235um 13.140um
paint m1
box values 25.975um 12.820um 26.235um 13.140um
paint m1
box values 25.595um 4.260um 25.825um 6.450um
paint m1
box values 25.580um 4.260um 25.840um 4.580um
paint m1
box values 26.385um 2.880um 26.615um 6.450um
paint m1
box values 26.370um 2.880um 26.630um 3.200um
paint m1
box values 27.655um 8.640um 27.915um 13.600um
paint m1
box values 27.655um 13.280um 27.915um 13.600um
paint m1
box values 27.275um 4.720um 27.505um 6.450um
paint m1
box values 27.260um 4.720um 27.520um 5.040um
paint m1
box values 28.065um 2.880um 28.295um 6.450um
paint m1
box values 28.050um 2.880um 28.310um 3.200um
paint m1
box values 32.315um 8.640um 32.575um 13.600um
paint m1
box values 32.315um 13.280um 32.575um 13.600um
paint m1
box values 32.725um 4.720um 32.955um 6.450um
paint m1
box values 32.710um 4.720um 32.970um 5.040um
paint m1
box values 31.935um 2.880um 32.165um 6.450um
paint m1
box values 31.920um 2.880um 32.180um 3.200um
paint m1
box values 33.995um 10.640um 34.255um 13.140um
paint m1
box values 33.995um 12.820um 34.255um 13.140um
paint m1
box values 34.405um 4.260um 34.635um 6.450um
paint m1
box values 34.390um 4.260um 34.650um 4.580um
paint m1
box values 33.615um 2.880um 33.845um 6.450um
paint m1
box values 33.600um 2.880um 33.860um 3.200um
paint m1
box values 39.165um 10.865um 39.425um 13.600um
paint m1
box values 39.165um 13.280um 39.425um 13.600um
paint m1
box values 39.575um 4.720um 39.805um 6.630um
paint m1
box values 39.560um 4.720um 39.820um 5.040um
paint m1
box values 38.785um 3.340um 39.015um 6.630um
paint m1
box values 38.770um 3.340um 39.030um 3.660um
paint m1
box values 41.995um 10.865um 42.255um 13.140um
paint m1
box values 41.995um 12.820um 42.255um 13.140um
paint m1
box values 41.205um 10.865um 41.465um 13.140um
paint m1
box values 41.205um 12.820um 41.465um 13.140um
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
box values 44.035um 10.865um 44.295um 13.140um
paint m1
box values 44.035um 12.820um 44.295um 13.140um
paint m1
box values 44.445um 3.800um 44.675um 6.630um
paint m1
box values 44.430um 3.800um 44.690um 4.120um
paint m1
box values 43.655um 3.800um 43.885um 6.630um
paint m1
box values 43.640um 3.800um 43.900um 4.120um
paint m1
box values 53.065um 10.735um 53.565um 13.690um
paint m4
box values 53.065um 13.190um 53.565um 13.690um
paint m3
box values 52.315um 2.840um 52.715um 6.730um
paint m3
box values 8.985um 22.935um 9.245um 25.520um
paint m1
box values 8.985um 25.200um 9.245um 25.520um
paint m1
box values 10.275um 22.935um 10.535um 25.520um
paint m1
box values 10.275um 25.200um 10.535um 25.520um
paint m1
box values 11.565um 22.935um 11.825um 25.520um
paint m1
box values 11.565um 25.200um 11.825um 25.520um
paint m1
box values 12.855um 22.935um 13.115um 25.520um
paint m1
box values 12.855um 25.200um 13.115um 25.520um
paint m1
box values 14.145um 22.935um 14.405um 25.520um
paint m1
box values 14.145um 25.200um 14.405um 25.520um
paint m1
box values 15.435um 22.935um 15.695um 25.520um
paint m1
box values 15.435um 25.200um 15.695um 25.520um
paint m1
box values 8.355um 14.540um 8.585um 17.370um
paint m1
box values 8.340um 14.540um 8.600um 14.860um
paint m1
box values 9.645um 14.080um 9.875um 17.370um
paint m1
box values 9.630um 14.080um 9.890um 14.400um
paint m1
box values 10.935um 14.540um 11.165um 17.370um
paint m1
box values 10.920um 14.540um 11.180um 14.860um
paint m1
box values 12.225um 14.080um 12.455um 17.370um
paint m1
box values 12.210um 14.080um 12.470um 14.400um
paint m1
box values 13.515um 14.540um 13.745um 17.370um
paint m1
box values 13.500um 14.540um 13.760um 14.860um
paint m1
box values 14.805um 14.080um 15.035um 17.370um
paint m1
box values 14.790um 14.080um 15.050um 14.400um
paint m1
box values 16.095um 14.540um 16.325um 17.370um
paint m1
box values 16.080um 14.540um 16.340um 14.860um
paint m1
box values 17.725um 19.605um 17.985um 24.600um
paint m1
box values 17.725um 24.280um 17.985um 24.600um
paint m1
box values 17.345um 15.460um 17.575um 17.370um
paint m1
box values 17.330um 15.460um 17.590um 15.780um
paint m1
box values 18.135um 14.540um 18.365um 17.370um
paint m1
box values 18.120um 14.540um 18.380um 14.860um
paint m1
box values 22.895um 18.380um 23.155um 24.600um
paint m1
box values 22.895um 24.280um 23.155um 24.600um
paint m1
box values 22.515um 15.460um 22.745um 17.190um
paint m1
box values 22.500um 15.460um 22.760um 15.780um
paint m1
box values 23.305um 14.540um 23.535um 17.190um
paint m1
box values 23.290um 14.540um 23.550um 14.860um
paint m1
box values 24.825um 22.710um 25.085um 25.060um
paint m1
box values 24.825um 24.740um 25.085um 25.060um
paint m1
box values 26.115um 22.710um 26.375um 25.060um
paint m1
box values 26.115um 24.740um 26.375um 25.060um
paint m1
box values 27.405um 22.710um 27.665um 25.060um
paint m1
box values 27.405um 24.740um 27.665um 25.060um
paint m1
box values 24.195um 14.540um 24.425um 17.190um
paint m1
box values 24.180um 14.540um 24.440um 14.860um
paint m1
box values 25.485um 15.000um 25.715um 17.190um
paint m1
box values 25.470um 15.000um 25.730um 15.320um
paint m1
box values 26.775um 14.540um 27.005um 17.190um
paint m1
box values 26.760um 14.540um 27.020um 14.860um
paint m1
box values 28.065um 15.000um 28.295um 17.190um
paint m1
box values 28.050um 15.000um 28.310um 15.320um
paint m1
box values 35.145um 22.710um 35.405um 25.060um
paint m1
box values 35.145um 24.740um 35.405um 25.060um
paint m1
box values 33.855um 22.710um 34.115um 25.060um
paint m1
box values 33.855um 24.740um 34.115um 25.060um
paint m1
box values 32.565um 22.710um 32.825um 25.060um
paint m1
box values 32.565um 24.740um 32.825um 25.060um
paint m1
box values 35.805um 14.540um 36.035um 17.190um
paint m1
box values 35.790um 14.540um 36.050um 14.860um
paint m1
box values 34.515um 15.000um 34.745um 17.190um
paint m1
box values 34.500um 15.000um 34.760um 15.320um
paint m1
box values 33.225um 14.540um 33.455um 17.190um
paint m1
box values 33.210um 14.540um 33.470um 14.860um
paint m1
box values 31.935um 15.000um 32.165um 17.190um
paint m1
box values 31.920um 15.000um 32.180um 15.320um
paint m1
box values 37.075um 18.380um 37.335um 24.600um
paint m1
box values 37.075um 24.280um 37.335um 24.600um
paint m1
box values 37.485um 15.460um 37.715um 17.190um
paint m1
box values 37.470um 15.460um 37.730um 15.780um
paint m1
box values 36.695um 14.540um 36.925um 17.190um
paint m1
box values 36.680um 14.540um 36.940um 14.860um
paint m1
box values 42.245um 19.605um 42.505um 24.600um
paint m1
box values 42.245um 24.280um 42.505um 24.600um
paint m1
box values 42.655um 15.460um 42.885um 17.370um
paint m1
box values 42.640um 15.460um 42.900um 15.780um
paint m1
box values 41.865um 14.540um 42.095um 17.370um
paint m1
box values 41.850um 14.540um 42.110um 14.860um
paint m1
box values 50.985um 22.935um 51.245um 25.520um
paint m1
box values 50.985um 25.200um 51.245um 25.520um
paint m1
box values 49.695um 22.935um 49.955um 25.520um
paint m1
box values 49.695um 25.200um 49.955um 25.520um
paint m1
box values 48.405um 22.935um 48.665um 25.520um
paint m1
box values 48.405um 25.200um 48.665um 25.520um
paint m1
box values 47.115um 22.935um 47.375um 25.520um
paint m1
box values 47.115um 25.200um 47.375um 25.520um
paint m1
box values 45.825um 22.935um 46.085um 25.520um
paint m1
box values 45.825um 25.200um 46.085um 25.520um
paint m1
box values 44.535um 22.935um 44.795um 25.520um
paint m1
box values 44.535um 25.200um 44.795um 25.520um
paint m1
box values 51.645um 14.540um 51.875um 17.370um
paint m1
box values 51.630um 14.540um 51.890um 14.860um
paint m1
box values 50.355um 14.080um 50.585um 17.370um
paint m1
box values 50.340um 14.080um 50.600um 14.400um
paint m1
box values 49.065um 14.540um 49.295um 17.370um
paint m1
box values 49.050um 14.540um 49.310um 14.860um
paint m1
box values 47.775um 14.080um 48.005um 17.370um
paint m1
box values 47.760um 14.080um 48.020um 14.400um
paint m1
box values 46.485um 14.540um 46.715um 17.370um
paint m1
box values 46.470um 14.540um 46.730um 14.860um
paint m1
box values 45.195um 14.080um 45.425um 17.370um
paint m1
box values 45.180um 14.080um 45.440um 14.400um
paint m1
box values 43.905um 14.540um 44.135um 17.370um
paint m1
box values 43.890um 14.540um 44.150um 14.860um
paint m1
box values 14.255um 33.525um 14.515um 36.110um
paint m1
box values 14.255um 35.790um 14.515um 36.110um
paint m1
box values 15.045um 33.525um 15.305um 36.110um
paint m1
box values 15.045um 35.790um 15.305um 36.110um
paint m1
box values 13.875um 26.000um 14.105um 29.290um
paint m1
box values 13.860um 26.000um 14.120um 26.320um
paint m1
box values 14.665um 26.920um 14.895um 29.290um
paint m1
box values 14.650um 26.920um 14.910um 27.240um
paint m1
box values 15.455um 26.000um 15.685um 29.290um
paint m1
box values 15.440um 26.000um 15.700um 26.320um
paint m1
box values 17.085um 31.525um 17.345um 36.110um
paint m1
box values 17.085um 35.790um 17.345um 36.110um
paint m1
box values 16.705um 27.380um 16.935um 29.290um
paint m1
box values 16.690um 27.380um 16.950um 27.700um
paint m1
box values 17.495um 26.460um 17.725um 29.290um
paint m1
box values 17.480um 26.460um 17.740um 26.780um
paint m1
box values 19.125um 31.525um 19.385um 35.650um
paint m1
box values 19.125um 35.330um 19.385um 35.650um
paint m1
box values 18.745um 27.380um 18.975um 29.290um
paint m1
box values 18.730um 27.380um 18.990um 27.700um
paint m1
box values 19.535um 26.460um 19.765um 29.290um
paint m1
box values 19.520um 26.460um 19.780um 26.780um
paint m1
box values 24.295um 33.300um 24.555um 36.110um
paint m1
box values 24.295um 35.790um 24.555um 36.110um
paint m1
box values 23.915um 26.460um 24.145um 29.110um
paint m1
box values 23.900um 26.460um 24.160um 26.780um
paint m1
box values 24.705um 26.920um 24.935um 29.110um
paint m1
box values 24.690um 26.920um 24.950um 27.240um
paint m1
box values 25.975um 30.300um 26.235um 36.110um
paint m1
box values 25.975um 35.790um 26.235um 36.110um
paint m1
box values 25.595um 27.380um 25.825um 29.110um
paint m1
box values 25.580um 27.380um 25.840um 27.700um
paint m1
box values 26.385um 27.380um 26.615um 29.110um
paint m1
box values 26.370um 27.380um 26.630um 27.700um
paint m1
box values 27.655um 30.300um 27.915um 35.650um
paint m1
box values 27.655um 35.330um 27.915um 35.650um
paint m1
box values 27.275um 27.380um 27.505um 29.110um
paint m1
box values 27.260um 27.380um 27.520um 27.700um
paint m1
box values 28.065um 26.000um 28.295um 29.110um
paint m1
box values 28.050um 26.000um 28.310um 26.320um
paint m1
box values 32.315um 30.300um 32.575um 35.190um
paint m1
box values 32.315um 34.870um 32.575um 35.190um
paint m1
box values 32.725um 27.380um 32.955um 29.110um
paint m1
box values 32.710um 27.380um 32.970um 27.700um
paint m1
box values 31.935um 26.000um 32.165um 29.110um
paint m1
box values 31.920um 26.000um 32.180um 26.320um
paint m1
box values 33.995um 30.300um 34.255um 36.110um
paint m1
box values 33.995um 35.790um 34.255um 36.110um
paint m1
box values 34.405um 27.380um 34.635um 29.110um
paint m1
box values 34.390um 27.380um 34.650um 27.700um
paint m1
box values 33.615um 27.380um 33.845um 29.110um
paint m1
box values 33.600um 27.380um 33.860um 27.700um
paint m1
box values 35.675um 33.300um 35.935um 36.110um
paint m1
box values 35.675um 35.790um 35.935um 36.110um
paint m1
box values 36.085um 26.460um 36.315um 29.110um
paint m1
box values 36.070um 26.460um 36.330um 26.780um
paint m1
box values 35.295um 26.920um 35.525um 29.110um
paint m1
box values 35.280um 26.920um 35.540um 27.240um
paint m1
box values 40.845um 31.525um 41.105um 35.190um
paint m1
box values 40.845um 34.870um 41.105um 35.190um
paint m1
box values 41.255um 27.380um 41.485um 29.290um
paint m1
box values 41.240um 27.380um 41.500um 27.700um
paint m1
box values 40.465um 26.460um 40.695um 29.290um
paint m1
box values 40.450um 26.460um 40.710um 26.780um
paint m1
box values 42.885um 31.525um 43.145um 36.110um
paint m1
box values 42.885um 35.790um 43.145um 36.110um
paint m1
box values 43.295um 27.380um 43.525um 29.290um
paint m1
box values 43.280um 27.380um 43.540um 27.700um
paint m1
box values 42.505um 26.460um 42.735um 29.290um
paint m1
box values 42.490um 26.460um 42.750um 26.780um
paint m1
box values 45.715um 33.525um 45.975um 36.110um
paint m1
box values 45.715um 35.790um 45.975um 36.110um
paint m1
box values 44.925um 33.525um 45.185um 36.110um
paint m1
box values 44.925um 35.790um 45.185um 36.110um
paint m1
box values 46.125um 26.000um 46.355um 29.290um
paint m1
box values 46.110um 26.000um 46.370um 26.320um
paint m1
box values 45.335um 26.920um 45.565um 29.290um
paint m1
box values 45.320um 26.920um 45.580um 27.240um
paint m1
box values 44.545um 26.000um 44.775um 29.290um
paint m1
box values 44.530um 26.000um 44.790um 26.320um
paint m1
box values 20.875um 40.310um 21.135um 43.090um
paint m1
box values 20.875um 42.770um 21.135um 43.090um
paint m1
box values 20.245um 37.510um 20.475um 39.700um
paint m1
box values 20.230um 37.510um 20.490um 37.830um
paint m1
box values 21.535um 37.970um 21.765um 39.700um
paint m1
box values 21.520um 37.970um 21.780um 38.290um
paint m1
box values 25.785um 40.520um 26.045um 43.550um
paint m1
box values 25.785um 43.230um 26.045um 43.550um
paint m1
box values 25.405um 36.590um 25.635um 39.700um
paint m1
box values 25.390um 36.590um 25.650um 36.910um
paint m1
box values 26.195um 36.590um 26.425um 39.700um
paint m1
box values 26.180um 36.590um 26.440um 36.910um
paint m1
box values 27.465um 40.520um 27.725um 42.170um
paint m1
box values 27.465um 41.850um 27.725um 42.170um
paint m1
box values 27.085um 37.510um 27.315um 39.700um
paint m1
box values 27.070um 37.510um 27.330um 37.830um
paint m1
box values 27.875um 36.590um 28.105um 39.700um
paint m1
box values 27.860um 36.590um 28.120um 36.910um
paint m1
box values 29.145um 40.520um 29.405um 42.630um
paint m1
box values 29.145um 42.310um 29.405um 42.630um
paint m1
box values 28.765um 37.050um 28.995um 39.700um
paint m1
box values 28.750um 37.050um 29.010um 37.370um
paint m1
box values 29.555um 36.590um 29.785um 39.700um
paint m1
box values 29.540um 36.590um 29.800um 36.910um
paint m1
box values 30.825um 40.520um 31.085um 42.630um
paint m1
box values 30.825um 42.310um 31.085um 42.630um
paint m1
box values 31.235um 37.050um 31.465um 39.700um
paint m1
box values 31.220um 37.050um 31.480um 37.370um
paint m1
box values 30.445um 36.590um 30.675um 39.700um
paint m1
box values 30.430um 36.590um 30.690um 36.910um
paint m1
box values 32.505um 40.520um 32.765um 42.170um
paint m1
box values 32.505um 41.850um 32.765um 42.170um
paint m1
box values 32.915um 37.510um 33.145um 39.700um
paint m1
box values 32.900um 37.510um 33.160um 37.830um
paint m1
box values 32.125um 36.590um 32.355um 39.700um
paint m1
box values 32.110um 36.590um 32.370um 36.910um
paint m1
box values 34.185um 40.520um 34.445um 43.550um
paint m1
box values 34.185um 43.230um 34.445um 43.550um
paint m1
box values 34.595um 36.590um 34.825um 39.700um
paint m1
box values 34.580um 36.590um 34.840um 36.910um
paint m1
box values 33.805um 36.590um 34.035um 39.700um
paint m1
box values 33.790um 36.590um 34.050um 36.910um
paint m1
box values 39.095um 40.310um 39.355um 43.090um
paint m1
box values 39.095um 42.770um 39.355um 43.090um
paint m1
box values 39.755um 37.050um 39.985um 39.700um
paint m1
box values 39.740um 37.050um 40.000um 37.370um
paint m1
box values 38.465um 37.970um 38.695um 39.700um
paint m1
box values 38.450um 37.970um 38.710um 38.290um
paint m1
box values 18.955um 47.975um 19.215um 52.400um
paint m1
box values 18.955um 52.080um 19.215um 52.400um
paint m1
box values 18.325um 44.950um 18.555um 47.320um
paint m1
box values 18.310um 44.950um 18.570um 45.270um
paint m1
box values 19.615um 45.410um 19.845um 47.320um
paint m1
box values 19.600um 45.410um 19.860um 45.730um
paint m1
box values 24.885um 49.355um 25.145um 51.940um
paint m1
box values 24.885um 51.620um 25.145um 51.940um
paint m1
box values 24.505um 44.030um 24.735um 47.320um
paint m1
box values 24.490um 44.030um 24.750um 44.350um
paint m1
box values 25.295um 44.030um 25.525um 47.320um
paint m1
box values 25.280um 44.030um 25.540um 44.350um
paint m1
box values 26.925um 49.355um 27.185um 51.020um
paint m1
box values 26.925um 50.700um 27.185um 51.020um
paint m1
box values 26.545um 44.950um 26.775um 47.320um
paint m1
box values 26.530um 44.950um 26.790um 45.270um
paint m1
box values 27.335um 44.030um 27.565um 47.320um
paint m1
box values 27.320um 44.030um 27.580um 44.350um
paint m1
box values 28.965um 49.355um 29.225um 51.480um
paint m1
box values 28.965um 51.160um 29.225um 51.480um
paint m1
box values 28.585um 44.490um 28.815um 47.320um
paint m1
box values 28.570um 44.490um 28.830um 44.810um
paint m1
box values 29.375um 44.030um 29.605um 47.320um
paint m1
box values 29.360um 44.030um 29.620um 44.350um
paint m1
box values 31.005um 49.355um 31.265um 51.480um
paint m1
box values 31.005um 51.160um 31.265um 51.480um
paint m1
box values 31.415um 44.490um 31.645um 47.320um
paint m1
box values 31.400um 44.490um 31.660um 44.810um
paint m1
box values 30.625um 44.030um 30.855um 47.320um
paint m1
box values 30.610um 44.030um 30.870um 44.350um
paint m1
box values 33.045um 49.355um 33.305um 51.020um
paint m1
box values 33.045um 50.700um 33.305um 51.020um
paint m1
box values 33.455um 44.950um 33.685um 47.320um
paint m1
box values 33.440um 44.950um 33.700um 45.270um
paint m1
box values 32.665um 44.030um 32.895um 47.320um
paint m1
box values 32.650um 44.030um 32.910um 44.350um
paint m1
box values 35.085um 49.355um 35.345um 51.940um
paint m1
box values 35.085um 51.620um 35.345um 51.940um
paint m1
box values 35.495um 44.030um 35.725um 47.320um
paint m1
box values 35.480um 44.030um 35.740um 44.350um
paint m1
box values 34.705um 44.030um 34.935um 47.320um
paint m1
box values 34.690um 44.030um 34.950um 44.350um
paint m1
box values 41.015um 47.975um 41.275um 52.400um
paint m1
box values 41.015um 52.080um 41.275um 52.400um
paint m1
box values 41.675um 44.490um 41.905um 47.320um
paint m1
box values 41.660um 44.490um 41.920um 44.810um
paint m1
box values 40.385um 45.410um 40.615um 47.320um
paint m1
box values 40.370um 45.410um 40.630um 45.730um
paint m1
box values 7.195um 62.560um 7.455um 65.130um
paint m1
box values 7.195um 64.810um 7.455um 65.130um
paint m1
box values 5.065um 54.260um 5.295um 57.370um
paint m1
box values 5.050um 54.260um 5.310um 54.580um
paint m1
box values 9.355um 53.340um 9.585um 57.370um
paint m1
box values 9.340um 53.340um 9.600um 53.660um
paint m1
box values 10.875um 59.560um 11.135um 66.050um
paint m1
box values 10.875um 65.730um 11.135um 66.050um
paint m1
box values 10.245um 53.800um 10.475um 57.370um
paint m1
box values 10.230um 53.800um 10.490um 54.120um
paint m1
box values 11.535um 53.340um 11.765um 57.370um
paint m1
box values 11.520um 53.340um 11.780um 53.660um
paint m1
box values 17.535um 62.560um 17.795um 64.210um
paint m1
box values 17.535um 63.890um 17.795um 64.210um
paint m1
box values 15.405um 53.340um 15.635um 57.370um
paint m1
box values 15.390um 53.340um 15.650um 53.660um
paint m1
box values 19.695um 53.340um 19.925um 57.370um
paint m1
box values 19.680um 53.340um 19.940um 53.660um
paint m1
box values 22.715um 62.560um 22.975um 65.130um
paint m1
box values 22.715um 64.810um 22.975um 65.130um
paint m1
box values 20.585um 55.640um 20.815um 57.370um
paint m1
box values 20.570um 55.640um 20.830um 55.960um
paint m1
box values 24.875um 53.340um 25.105um 57.370um
paint m1
box values 24.860um 53.340um 25.120um 53.660um
paint m1
box values 27.895um 61.310um 28.155um 65.130um
paint m1
box values 27.895um 64.810um 28.155um 65.130um
paint m1
box values 25.765um 55.180um 25.995um 57.370um
paint m1
box values 25.750um 55.180um 26.010um 55.500um
paint m1
box values 30.055um 53.340um 30.285um 57.370um
paint m1
box values 30.040um 53.340um 30.300um 53.660um
paint m1
box values 33.075um 61.310um 33.335um 65.130um
paint m1
box values 33.075um 64.810um 33.335um 65.130um
paint m1
box values 35.235um 55.180um 35.465um 57.370um
paint m1
box values 35.220um 55.180um 35.480um 55.500um
paint m1
box values 30.945um 53.340um 31.175um 57.370um
paint m1
box values 30.930um 53.340um 31.190um 53.660um
paint m1
box values 38.255um 62.560um 38.515um 65.130um
paint m1
box values 38.255um 64.810um 38.515um 65.130um
paint m1
box values 40.415um 52.880um 40.645um 57.370um
paint m1
box values 40.400um 52.880um 40.660um 53.200um
paint m1
box values 36.125um 53.340um 36.355um 57.370um
paint m1
box values 36.110um 53.340um 36.370um 53.660um
paint m1
box values 43.435um 62.560um 43.695um 64.210um
paint m1
box values 43.435um 63.890um 43.695um 64.210um
paint m1
box values 45.595um 53.340um 45.825um 57.370um
paint m1
box values 45.580um 53.340um 45.840um 53.660um
paint m1
box values 41.305um 53.340um 41.535um 57.370um
paint m1
box values 41.290um 53.340um 41.550um 53.660um
paint m1
box values 50.595um 61.560um 50.855um 64.670um
paint m1
box values 50.595um 64.350um 50.855um 64.670um
paint m1
box values 49.465um 55.180um 49.695um 57.370um
paint m1
box values 49.450um 55.180um 49.710um 55.500um
paint m1
box values 51.755um 54.260um 51.985um 57.370um
paint m1
box values 51.740um 54.260um 52.000um 54.580um
paint m1
box values 53.775um 61.560um 54.035um 65.590um
paint m1
box values 53.775um 65.270um 54.035um 65.590um
paint m1
box values 52.645um 54.720um 52.875um 57.370um
paint m1
box values 52.630um 54.720um 52.890um 55.040um
paint m1
box values 54.935um 54.260um 55.165um 57.370um
paint m1
box values 54.920um 54.260um 55.180um 54.580um
paint m1
box values 18.095um 74.975um 18.355um 77.100um
paint m1
box values 18.095um 76.780um 18.355um 77.100um
paint m1
box values 17.465um 66.530um 17.695um 70.740um
paint m1
box values 17.450um 66.530um 17.710um 66.850um
paint m1
box values 18.755um 67.910um 18.985um 70.740um
paint m1
box values 18.740um 67.910um 19.000um 68.230um
paint m1
box values 20.635um 74.975um 20.895um 77.100um
paint m1
box values 20.635um 76.780um 20.895um 77.100um
paint m1
box values 20.005um 66.990um 20.235um 70.740um
paint m1
box values 19.990um 66.990um 20.250um 67.310um
paint m1
box values 21.295um 67.910um 21.525um 70.740um
paint m1
box values 21.280um 67.910um 21.540um 68.230um
paint m1
box values 23.175um 72.975um 23.435um 77.100um
paint m1
box values 23.175um 76.780um 23.435um 77.100um
paint m1
box values 22.545um 68.370um 22.775um 70.740um
paint m1
box values 22.530um 68.370um 22.790um 68.690um
paint m1
box values 23.835um 67.910um 24.065um 70.740um
paint m1
box values 23.820um 67.910um 24.080um 68.230um
paint m1
box values 25.715um 72.975um 25.975um 77.100um
paint m1
box values 25.715um 76.780um 25.975um 77.100um
paint m1
box values 25.085um 68.830um 25.315um 70.740um
paint m1
box values 25.070um 68.830um 25.330um 69.150um
paint m1
box values 26.375um 67.910um 26.605um 70.740um
paint m1
box values 26.360um 67.910um 26.620um 68.230um
paint m1
box values 28.255um 74.975um 28.515um 76.640um
paint m1
box values 28.255um 76.320um 28.515um 76.640um
paint m1
box values 27.625um 67.450um 27.855um 70.740um
paint m1
box values 27.610um 67.450um 27.870um 67.770um
paint m1
box values 28.915um 68.370um 29.145um 70.740um
paint m1
box values 28.900um 68.370um 29.160um 68.690um
paint m1
box values 30.795um 74.975um 31.055um 76.640um
paint m1
box values 30.795um 76.320um 31.055um 76.640um
paint m1
box values 30.165um 67.450um 30.395um 70.740um
paint m1
box values 30.150um 67.450um 30.410um 67.770um
paint m1
box values 31.455um 68.830um 31.685um 70.740um
paint m1
box values 31.440um 68.830um 31.700um 69.150um
paint m1
box values 34.835um 74.975um 35.095um 76.640um
paint m1
box values 34.835um 76.320um 35.095um 76.640um
paint m1
box values 32.705um 68.830um 32.935um 70.740um
paint m1
box values 32.690um 68.830um 32.950um 69.150um
paint m1
box values 36.995um 67.910um 37.225um 70.740um
paint m1
box values 36.980um 67.910um 37.240um 68.230um
paint m1
box values 40.375um 74.975um 40.635um 76.640um
paint m1
box values 40.375um 76.320um 40.635um 76.640um
paint m1
box values 38.245um 68.370um 38.475um 70.740um
paint m1
box values 38.230um 68.370um 38.490um 68.690um
paint m1
box values 42.535um 67.910um 42.765um 70.740um
paint m1
box values 42.520um 67.910um 42.780um 68.230um
paint m1
box values 7.555um 85.645um 7.815um 86.980um
paint m1
box values 7.555um 86.660um 7.815um 86.980um
paint m1
box values 5.425um 77.580um 5.655um 80.410um
paint m1
box values 5.410um 77.580um 5.670um 77.900um
paint m1
box values 9.715um 77.580um 9.945um 80.410um
paint m1
box values 9.700um 77.580um 9.960um 77.900um
paint m1
box values 13.095um 85.645um 13.355um 86.520um
paint m1
box values 13.095um 86.200um 13.355um 86.520um
paint m1
box values 17.385um 85.645um 17.645um 86.520um
paint m1
box values 17.385um 86.200um 17.645um 86.520um
paint m1
box values 10.965um 78.040um 11.195um 80.410um
paint m1
box values 10.950um 78.040um 11.210um 78.360um
paint m1
box values 15.255um 77.580um 15.485um 80.410um
paint m1
box values 15.240um 77.580um 15.500um 77.900um
paint m1
box values 19.545um 78.040um 19.775um 80.410um
paint m1
box values 19.530um 78.040um 19.790um 78.360um
paint m1
box values 22.925um 85.645um 23.185um 86.520um
paint m1
box values 22.925um 86.200um 23.185um 86.520um
paint m1
box values 27.215um 85.645um 27.475um 86.520um
paint m1
box values 27.215um 86.200um 27.475um 86.520um
paint m1
box values 20.795um 78.500um 21.025um 80.410um
paint m1
box values 20.780um 78.500um 21.040um 78.820um
paint m1
box values 25.085um 77.580um 25.315um 80.410um
paint m1
box values 25.070um 77.580um 25.330um 77.900um
paint m1
box values 29.375um 78.500um 29.605um 80.410um
paint m1
box values 29.360um 78.500um 29.620um 78.820um
paint m1
box values 32.755um 85.645um 33.015um 86.520um
paint m1
box values 32.755um 86.200um 33.015um 86.520um
paint m1
box values 37.045um 85.645um 37.305um 86.520um
paint m1
box values 37.045um 86.200um 37.305um 86.520um
paint m1
box values 30.625um 78.040um 30.855um 80.410um
paint m1
box values 30.610um 78.040um 30.870um 78.360um
paint m1
box values 34.915um 77.580um 35.145um 80.410um
paint m1
box values 34.900um 77.580um 35.160um 77.900um
paint m1
box values 39.205um 78.040um 39.435um 80.410um
paint m1
box values 39.190um 78.040um 39.450um 78.360um
paint m1
box values 42.585um 85.645um 42.845um 86.520um
paint m1
box values 42.585um 86.200um 42.845um 86.520um
paint m1
box values 46.875um 85.645um 47.135um 86.520um
paint m1
box values 46.875um 86.200um 47.135um 86.520um
paint m1
box values 40.455um 78.500um 40.685um 80.410um
paint m1
box values 40.440um 78.500um 40.700um 78.820um
paint m1
box values 44.745um 77.580um 44.975um 80.410um
paint m1
box values 44.730um 77.580um 44.990um 77.900um
paint m1
box values 49.035um 78.500um 49.265um 80.410um
paint m1
box values 49.020um 78.500um 49.280um 78.820um
paint m1
box values 52.415um 85.645um 52.675um 86.980um
paint m1
box values 52.415um 86.660um 52.675um 86.980um
paint m1
box values 50.285um 77.580um 50.515um 80.410um
paint m1
box values 50.270um 77.580um 50.530um 77.900um
paint m1
box values 54.575um 77.580um 54.805um 80.410um
paint m1
box values 54.560um 77.580um 54.820um 77.900um
paint m1
box values 7.555um 94.735um 7.815um 96.860um
paint m1
box values 7.555um 96.540um 7.815um 96.860um
paint m1
box values 5.425um 87.460um 5.655um 89.500um
paint m1
box values 5.410um 87.460um 5.670um 87.780um
paint m1
box values 9.715um 87.460um 9.945um 89.500um
paint m1
box values 9.700um 87.460um 9.960um 87.780um
paint m1
box values 13.095um 94.735um 13.355um 96.400um
paint m1
box values 13.095um 96.080um 13.355um 96.400um
paint m1
box values 17.385um 94.735um 17.645um 96.400um
paint m1
box values 17.385um 96.080um 17.645um 96.400um
paint m1
box values 10.965um 88.380um 11.195um 89.500um
paint m1
box values 10.950um 88.380um 11.210um 88.700um
paint m1
box values 15.255um 87.460um 15.485um 89.500um
paint m1
box values 15.240um 87.460um 15.500um 87.780um
paint m1
box values 19.545um 88.380um 19.775um 89.500um
paint m1
box values 19.530um 88.380um 19.790um 88.700um
paint m1
box values 22.925um 94.735um 23.185um 96.400um
paint m1
box values 22.925um 96.080um 23.185um 96.400um
paint m1
box values 27.215um 94.735um 27.475um 96.400um
paint m1
box values 27.215um 96.080um 27.475um 96.400um
paint m1
box values 20.795um 87.920um 21.025um 89.500um
paint m1
box values 20.780um 87.920um 21.040um 88.240um
paint m1
box values 25.085um 87.460um 25.315um 89.500um
paint m1
box values 25.070um 87.460um 25.330um 87.780um
paint m1
box values 29.375um 87.920um 29.605um 89.500um
paint m1
box values 29.360um 87.920um 29.620um 88.240um
paint m1
box values 32.755um 94.735um 33.015um 96.400um
paint m1
box values 32.755um 96.080um 33.015um 96.400um
paint m1
box values 37.045um 94.735um 37.305um 96.400um
paint m1
box values 37.045um 96.080um 37.305um 96.400um
paint m1
box values 30.625um 88.380um 30.855um 89.500um
paint m1
box values 30.610um 88.380um 30.870um 88.700um
paint m1
box values 34.915um 87.460um 35.145um 89.500um
paint m1
box values 34.900um 87.460um 35.160um 87.780um
paint m1
box values 39.205um 88.380um 39.435um 89.500um
paint m1
box values 39.190um 88.380um 39.450um 88.700um
paint m1
box values 42.585um 94.735um 42.845um 96.400um
paint m1
box values 42.585um 96.080um 42.845um 96.400um
paint m1
box values 46.875um 94.735um 47.135um 96.400um
paint m1
box values 46.875um 96.080um 47.135um 96.400um
paint m1
box values 40.455um 87.920um 40.685um 89.500um
paint m1
box values 40.440um 87.920um 40.700um 88.240um
paint m1
box values 44.745um 87.460um 44.975um 89.500um
paint m1
box values 44.730um 87.460um 44.990um 87.780um
paint m1
box values 49.035um 87.920um 49.265um 89.500um
paint m1
box values 49.020um 87.920um 49.280um 88.240um
paint m1
box values 52.415um 94.735um 52.675um 96.860um
paint m1
box values 52.415um 96.540um 52.675um 96.860um
paint m1
box values 50.285um 87.460um 50.515um 89.500um
paint m1
box values 50.270um 87.460um 50.530um 87.780um
paint m1
box values 54.575um 87.460um 54.805um 89.500um
paint m1
box values 54.560um 87.460um 54.820um 87.780um
paint m1
box values 6.675um 107.020um 6.935um 108.340um
paint m1
box values 6.675um 108.020um 6.935um 108.340um
paint m1
box values 4.545um 97.340um 4.775um 101.830um
paint m1
box values 4.530um 97.340um 4.790um 97.660um
paint m1
box values 8.835um 97.340um 9.065um 101.830um
paint m1
box values 8.820um 97.340um 9.080um 97.660um
paint m1
box values 11.855um 107.020um 12.115um 107.880um
paint m1
box values 11.855um 107.560um 12.115um 107.880um
paint m1
box values 9.725um 98.260um 9.955um 101.830um
paint m1
box values 9.710um 98.260um 9.970um 98.580um
paint m1
box values 14.015um 97.800um 14.245um 101.830um
paint m1
box values 14.000um 97.800um 14.260um 98.120um
paint m1
box values 17.035um 107.020um 17.295um 107.880um
paint m1
box values 17.035um 107.560um 17.295um 107.880um
paint m1
box values 14.905um 99.180um 15.135um 101.830um
paint m1
box values 14.890um 99.180um 15.150um 99.500um
paint m1
box values 19.195um 100.100um 19.425um 101.830um
paint m1
box values 19.180um 100.100um 19.440um 100.420um
paint m1
box values 22.215um 107.020um 22.475um 107.880um
paint m1
box values 22.215um 107.560um 22.475um 107.880um
paint m1
box values 20.085um 98.720um 20.315um 101.830um
paint m1
box values 20.070um 98.720um 20.330um 99.040um
paint m1
box values 24.375um 99.640um 24.605um 101.830um
paint m1
box values 24.360um 99.640um 24.620um 99.960um
paint m1
box values 27.395um 107.020um 27.655um 107.880um
paint m1
box values 27.395um 107.560um 27.655um 107.880um
paint m1
box values 25.265um 98.260um 25.495um 101.830um
paint m1
box values 25.250um 98.260um 25.510um 98.580um
paint m1
box values 29.555um 97.800um 29.785um 101.830um
paint m1
box values 29.540um 97.800um 29.800um 98.120um
paint m1
box values 32.575um 107.020um 32.835um 107.880um
paint m1
box values 32.575um 107.560um 32.835um 107.880um
paint m1
box values 30.445um 98.260um 30.675um 101.830um
paint m1
box values 30.430um 98.260um 30.690um 98.580um
paint m1
box values 34.735um 97.800um 34.965um 101.830um
paint m1
box values 34.720um 97.800um 34.980um 98.120um
paint m1
box values 37.755um 107.020um 38.015um 107.880um
paint m1
box values 37.755um 107.560um 38.015um 107.880um
paint m1
box values 35.625um 99.180um 35.855um 101.830um
paint m1
box values 35.610um 99.180um 35.870um 99.500um
paint m1
box values 39.915um 100.100um 40.145um 101.830um
paint m1
box values 39.900um 100.100um 40.160um 100.420um
paint m1
box values 42.935um 107.020um 43.195um 107.880um
paint m1
box values 42.935um 107.560um 43.195um 107.880um
paint m1
box values 40.805um 98.720um 41.035um 101.830um
paint m1
box values 40.790um 98.720um 41.050um 99.040um
paint m1
box values 45.095um 99.640um 45.325um 101.830um
paint m1
box values 45.080um 99.640um 45.340um 99.960um
paint m1
box values 48.115um 107.020um 48.375um 107.880um
paint m1
box values 48.115um 107.560um 48.375um 107.880um
paint m1
box values 45.985um 98.260um 46.215um 101.830um
paint m1
box values 45.970um 98.260um 46.230um 98.580um
paint m1
box values 50.275um 97.800um 50.505um 101.830um
paint m1
box values 50.260um 97.800um 50.520um 98.120um
paint m1
box values 53.295um 107.020um 53.555um 108.340um
paint m1
box values 53.295um 108.020um 53.555um 108.340um
paint m1
box values 51.165um 97.340um 51.395um 101.830um
paint m1
box values 51.150um 97.340um 51.410um 97.660um
paint m1
box values 55.455um 97.340um 55.685um 101.830um
paint m1
box values 55.440um 97.340um 55.700um 97.660um
paint m1
box values 6.675um 117.710um 6.935um 119.820um
paint m1
box values 6.675um 119.500um 6.935um 119.820um
paint m1
box values 4.545um 108.820um 4.775um 112.520um
paint m1
box values 4.530um 108.820um 4.790um 109.140um
paint m1
box values 8.835um 108.820um 9.065um 112.520um
paint m1
box values 8.820um 108.820um 9.080um 109.140um
paint m1
box values 11.855um 117.710um 12.115um 119.360um
paint m1
box values 11.855um 119.040um 12.115um 119.360um
paint m1
box values 9.725um 109.740um 9.955um 112.520um
paint m1
box values 9.710um 109.740um 9.970um 110.060um
paint m1
box values 14.015um 109.280um 14.245um 112.520um
paint m1
box values 14.000um 109.280um 14.260um 109.600um
paint m1
box values 17.035um 117.710um 17.295um 119.360um
paint m1
box values 17.035um 119.040um 17.295um 119.360um
paint m1
box values 14.905um 110.660um 15.135um 112.520um
paint m1
box values 14.890um 110.660um 15.150um 110.980um
paint m1
box values 19.195um 111.120um 19.425um 112.520um
paint m1
box values 19.180um 111.120um 19.440um 111.440um
paint m1
box values 22.215um 117.710um 22.475um 119.360um
paint m1
box values 22.215um 119.040um 22.475um 119.360um
paint m1
box values 20.085um 111.580um 20.315um 112.520um
paint m1
box values 20.070um 111.580um 20.330um 111.900um
paint m1
box values 24.375um 110.200um 24.605um 112.520um
paint m1
box values 24.360um 110.200um 24.620um 110.520um
paint m1
box values 27.395um 117.710um 27.655um 119.360um
paint m1
box values 27.395um 119.040um 27.655um 119.360um
paint m1
box values 25.265um 109.740um 25.495um 112.520um
paint m1
box values 25.250um 109.740um 25.510um 110.060um
paint m1
box values 29.555um 109.280um 29.785um 112.520um
paint m1
box values 29.540um 109.280um 29.800um 109.600um
paint m1
box values 32.575um 117.710um 32.835um 119.360um
paint m1
box values 32.575um 119.040um 32.835um 119.360um
paint m1
box values 30.445um 109.740um 30.675um 112.520um
paint m1
box values 30.430um 109.740um 30.690um 110.060um
paint m1
box values 34.735um 109.280um 34.965um 112.520um
paint m1
box values 34.720um 109.280um 34.980um 109.600um
paint m1
box values 37.755um 117.710um 38.015um 119.360um
paint m1
box values 37.755um 119.040um 38.015um 119.360um
paint m1
box values 35.625um 110.660um 35.855um 112.520um
paint m1
box values 35.610um 110.660um 35.870um 110.980um
paint m1
box values 39.915um 111.120um 40.145um 112.520um
paint m1
box values 39.900um 111.120um 40.160um 111.440um
paint m1
box values 42.935um 117.710um 43.195um 119.360um
paint m1
box values 42.935um 119.040um 43.195um 119.360um
paint m1
box values 40.805um 111.580um 41.035um 112.520um
paint m1
box values 40.790um 111.580um 41.050um 111.900um
paint m1
box values 45.095um 110.200um 45.325um 112.520um
paint m1
box values 45.080um 110.200um 45.340um 110.520um
paint m1
box values 48.115um 117.710um 48.375um 119.360um
paint m1
box values 48.115um 119.040um 48.375um 119.360um
paint m1
box values 45.985um 109.740um 46.215um 112.520um
paint m1
box values 45.970um 109.740um 46.230um 110.060um
paint m1
box values 50.275um 109.280um 50.505um 112.520um
paint m1
box values 50.260um 109.280um 50.520um 109.600um
paint m1
box values 53.295um 117.710um 53.555um 119.820um
paint m1
box values 53.295um 119.500um 53.555um 119.820um
paint m1
box values 51.165um 108.820um 51.395um 112.520um
paint m1
box values 51.150um 108.820um 51.410um 109.140um
paint m1
box values 55.455um 108.820um 55.685um 112.520um
paint m1
box values 55.440um 108.820um 55.700um 109.140um
paint m1
box values 3.855um 120.300um 4.115um 123.310um
paint m1
box values 3.855um 120.300um 4.115um 120.620um
paint m1
box values 3.855um 146.730um 4.115um 151.120um
paint m1
box values 3.855um 150.800um 4.115um 151.120um
paint m1
box values 5.865um 120.760um 6.125um 123.310um
paint m1
box values 5.865um 120.760um 6.125um 121.080um
paint m1
box values 5.865um 146.730um 6.125um 150.660um
paint m1
box values 5.865um 150.340um 6.125um 150.660um
paint m1
box values 7.875um 121.220um 8.135um 123.310um
paint m1
box values 7.875um 121.220um 8.135um 121.540um
paint m1
box values 7.875um 146.730um 8.135um 150.200um
paint m1
box values 7.875um 149.880um 8.135um 150.200um
paint m1
box values 9.885um 121.680um 10.145um 123.310um
paint m1
box values 9.885um 121.680um 10.145um 122.000um
paint m1
box values 9.885um 146.730um 10.145um 149.740um
paint m1
box values 9.885um 149.420um 10.145um 149.740um
paint m1
box values 11.895um 120.760um 12.155um 123.310um
paint m1
box values 11.895um 120.760um 12.155um 121.080um
paint m1
box values 11.895um 146.730um 12.155um 149.280um
paint m1
box values 11.895um 148.960um 12.155um 149.280um
paint m1
box values 13.905um 121.220um 14.165um 123.310um
paint m1
box values 13.905um 121.220um 14.165um 121.540um
paint m1
box values 13.905um 146.730um 14.165um 148.820um
paint m1
box values 13.905um 148.500um 14.165um 148.820um
paint m1
box values 15.915um 120.760um 16.175um 123.310um
paint m1
box values 15.915um 120.760um 16.175um 121.080um
paint m1
box values 15.915um 146.730um 16.175um 149.280um
paint m1
box values 15.915um 148.960um 16.175um 149.280um
paint m1
box values 17.925um 121.220um 18.185um 123.310um
paint m1
box values 17.925um 121.220um 18.185um 121.540um
paint m1
box values 17.925um 146.730um 18.185um 148.820um
paint m1
box values 17.925um 148.500um 18.185um 148.820um
paint m1
box values 19.935um 120.760um 20.195um 123.310um
paint m1
box values 19.935um 120.760um 20.195um 121.080um
paint m1
box values 19.935um 146.730um 20.195um 149.280um
paint m1
box values 19.935um 148.960um 20.195um 149.280um
paint m1
box values 21.945um 121.220um 22.205um 123.310um
paint m1
box values 21.945um 121.220um 22.205um 121.540um
paint m1
box values 21.945um 146.730um 22.205um 148.820um
paint m1
box values 21.945um 148.500um 22.205um 148.820um
paint m1
box values 23.955um 121.680um 24.215um 123.310um
paint m1
box values 23.955um 121.680um 24.215um 122.000um
paint m1
box values 23.955um 146.730um 24.215um 148.360um
paint m1
box values 23.955um 148.040um 24.215um 148.360um
paint m1
box values 25.965um 121.220um 26.225um 123.310um
paint m1
box values 25.965um 121.220um 26.225um 121.540um
paint m1
box values 25.965um 146.730um 26.225um 149.280um
paint m1
box values 25.965um 148.960um 26.225um 149.280um
paint m1
box values 27.975um 121.680um 28.235um 123.310um
paint m1
box values 27.975um 121.680um 28.235um 122.000um
paint m1
box values 27.975um 146.730um 28.235um 148.820um
paint m1
box values 27.975um 148.500um 28.235um 148.820um
paint m1
box values 29.985um 120.760um 30.245um 123.310um
paint m1
box values 29.985um 120.760um 30.245um 121.080um
paint m1
box values 29.985um 146.730um 30.245um 148.360um
paint m1
box values 29.985um 148.040um 30.245um 148.360um
paint m1
box values 31.995um 121.680um 32.255um 123.310um
paint m1
box values 31.995um 121.680um 32.255um 122.000um
paint m1
box values 31.995um 146.730um 32.255um 150.200um
paint m1
box values 31.995um 149.880um 32.255um 150.200um
paint m1
box values 34.005um 121.220um 34.265um 123.310um
paint m1
box values 34.005um 121.220um 34.265um 121.540um
paint m1
box values 34.005um 146.730um 34.265um 150.660um
paint m1
box values 34.005um 150.340um 34.265um 150.660um
paint m1
box values 36.015um 120.760um 36.275um 123.310um
paint m1
box values 36.015um 120.760um 36.275um 121.080um
paint m1
box values 36.015um 146.730um 36.275um 149.740um
paint m1
box values 36.015um 149.420um 36.275um 149.740um
paint m1
box values 38.025um 121.220um 38.285um 123.310um
paint m1
box values 38.025um 121.220um 38.285um 121.540um
paint m1
box values 38.025um 146.730um 38.285um 150.200um
paint m1
box values 38.025um 149.880um 38.285um 150.200um
paint m1
box values 40.035um 120.760um 40.295um 123.310um
paint m1
box values 40.035um 120.760um 40.295um 121.080um
paint m1
box values 40.035um 146.730um 40.295um 150.660um
paint m1
box values 40.035um 150.340um 40.295um 150.660um
paint m1
box values 42.045um 121.220um 42.305um 123.310um
paint m1
box values 42.045um 121.220um 42.305um 121.540um
paint m1
box values 42.045um 146.730um 42.305um 150.200um
paint m1
box values 42.045um 149.880um 42.305um 150.200um
paint m1
box values 44.055um 120.760um 44.315um 123.310um
paint m1
box values 44.055um 120.760um 44.315um 121.080um
paint m1
box values 44.055um 146.730um 44.315um 150.660um
paint m1
box values 44.055um 150.340um 44.315um 150.660um
paint m1
box values 46.065um 121.220um 46.325um 123.310um
paint m1
box values 46.065um 121.220um 46.325um 121.540um
paint m1
box values 46.065um 146.730um 46.325um 150.200um
paint m1
box values 46.065um 149.880um 46.325um 150.200um
paint m1
box values 48.075um 120.760um 48.335um 123.310um
paint m1
box values 48.075um 120.760um 48.335um 121.080um
paint m1
box values 48.075um 146.730um 48.335um 150.660um
paint m1
box values 48.075um 150.340um 48.335um 150.660um
paint m1
box values 50.085um 120.300um 50.345um 123.310um
paint m1
box values 50.085um 120.300um 50.345um 120.620um
paint m1
box values 50.085um 146.730um 50.345um 149.740um
paint m1
box values 50.085um 149.420um 50.345um 149.740um
paint m1
box values 52.095um 120.300um 52.355um 123.310um
paint m1
box values 52.095um 120.300um 52.355um 120.620um
paint m1
box values 52.095um 146.730um 52.355um 150.200um
paint m1
box values 52.095um 149.880um 52.355um 150.200um
paint m1
box values 54.105um 120.300um 54.365um 123.310um
paint m1
box values 54.105um 120.300um 54.365um 120.620um
paint m1
box values 54.105um 146.730um 54.365um 150.660um
paint m1
box values 54.105um 150.340um 54.365um 150.660um
paint m1
box values 56.115um 120.300um 56.375um 123.310um
paint m1
box values 56.115um 120.300um 56.375um 120.620um
paint m1
box values 56.115um 146.730um 56.375um 151.120um
paint m1
box values 56.115um 150.800um 56.375um 151.120um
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
box values 7.385um 14.080um 7.615um 16.270um
paint m1
box values 7.370um 14.080um 7.630um 14.400um
paint m1
box values 19.105um 14.080um 19.335um 16.270um
paint m1
box values 19.090um 14.080um 19.350um 14.400um
paint m1
box values 21.725um 15.000um 21.955um 16.270um
paint m1
box values 21.710um 15.000um 21.970um 15.320um
paint m1
box values 28.855um 15.000um 29.085um 16.270um
paint m1
box values 28.840um 15.000um 29.100um 15.320um
paint m1
box values 31.145um 15.000um 31.375um 16.270um
paint m1
box values 31.130um 15.000um 31.390um 15.320um
paint m1
box values 38.275um 15.000um 38.505um 16.270um
paint m1
box values 38.260um 15.000um 38.520um 15.320um
paint m1
box values 40.895um 14.080um 41.125um 16.270um
paint m1
box values 40.880um 14.080um 41.140um 14.400um
paint m1
box values 52.615um 14.080um 52.845um 16.270um
paint m1
box values 52.600um 14.080um 52.860um 14.400um
paint m1
box values 12.905um 26.460um 13.135um 28.190um
paint m1
box values 12.890um 26.460um 13.150um 26.780um
paint m1
box values 20.505um 26.460um 20.735um 28.190um
paint m1
box values 20.490um 26.460um 20.750um 26.780um
paint m1
box values 23.125um 26.000um 23.355um 28.190um
paint m1
box values 23.110um 26.000um 23.370um 26.320um
paint m1
box values 28.855um 26.000um 29.085um 28.190um
paint m1
box values 28.840um 26.000um 29.100um 26.320um
paint m1
box values 31.145um 26.000um 31.375um 28.190um
paint m1
box values 31.130um 26.000um 31.390um 26.320um
paint m1
box values 36.875um 26.000um 37.105um 28.190um
paint m1
box values 36.860um 26.000um 37.120um 26.320um
paint m1
box values 39.495um 26.460um 39.725um 28.190um
paint m1
box values 39.480um 26.460um 39.740um 26.780um
paint m1
box values 47.095um 26.460um 47.325um 28.190um
paint m1
box values 47.080um 26.460um 47.340um 26.780um
paint m1
box values 19.455um 36.590um 19.685um 38.780um
paint m1
box values 19.440um 36.590um 19.700um 36.910um
paint m1
box values 22.325um 36.590um 22.555um 38.780um
paint m1
box values 22.310um 36.590um 22.570um 36.910um
paint m1
box values 24.615um 36.590um 24.845um 38.780um
paint m1
box values 24.600um 36.590um 24.860um 36.910um
paint m1
box values 35.385um 36.590um 35.615um 38.780um
paint m1
box values 35.370um 36.590um 35.630um 36.910um
paint m1
box values 37.675um 36.590um 37.905um 38.780um
paint m1
box values 37.660um 36.590um 37.920um 36.910um
paint m1
box values 40.545um 36.590um 40.775um 38.780um
paint m1
box values 40.530um 36.590um 40.790um 36.910um
paint m1
box values 17.355um 44.030um 17.585um 46.220um
paint m1
box values 17.340um 44.030um 17.600um 44.350um
paint m1
box values 20.585um 44.030um 20.815um 46.220um
paint m1
box values 20.570um 44.030um 20.830um 44.350um
paint m1
box values 23.535um 44.030um 23.765um 46.220um
paint m1
box values 23.520um 44.030um 23.780um 44.350um
paint m1
box values 36.465um 44.030um 36.695um 46.220um
paint m1
box values 36.450um 44.030um 36.710um 44.350um
paint m1
box values 39.415um 44.030um 39.645um 46.220um
paint m1
box values 39.400um 44.030um 39.660um 44.350um
paint m1
box values 42.645um 44.030um 42.875um 46.220um
paint m1
box values 42.630um 44.030um 42.890um 44.350um
paint m1
box values 4.275um 53.340um 4.505um 56.450um
paint m1
box values 4.260um 53.340um 4.520um 53.660um
paint m1
box values 12.325um 53.340um 12.555um 56.450um
paint m1
box values 12.310um 53.340um 12.570um 53.660um
paint m1
box values 14.615um 53.340um 14.845um 56.450um
paint m1
box values 14.600um 53.340um 14.860um 53.660um
paint m1
box values 46.385um 53.340um 46.615um 56.450um
paint m1
box values 46.370um 53.340um 46.630um 53.660um
paint m1
box values 48.675um 53.340um 48.905um 56.450um
paint m1
box values 48.660um 53.340um 48.920um 53.660um
paint m1
box values 55.725um 53.340um 55.955um 56.450um
paint m1
box values 55.710um 53.340um 55.970um 53.660um
paint m1
box values 16.495um 67.910um 16.725um 69.640um
paint m1
box values 16.480um 67.910um 16.740um 68.230um
paint m1
box values 43.505um 67.910um 43.735um 69.640um
paint m1
box values 43.490um 67.910um 43.750um 68.230um
paint m1
box values 4.455um 77.580um 4.685um 79.310um
paint m1
box values 4.440um 77.580um 4.700um 77.900um
paint m1
box values 55.545um 77.580um 55.775um 79.310um
paint m1
box values 55.530um 77.580um 55.790um 77.900um
paint m1
box values 3.755um 97.340um 3.985um 100.910um
paint m1
box values 3.740um 97.340um 4.000um 97.660um
paint m1
box values 56.245um 97.340um 56.475um 100.910um
paint m1
box values 56.230um 97.340um 56.490um 97.660um
paint m1
box values 2.520um 120.300um 2.750um 122.490um
paint m1
box values 2.505um 120.300um 2.765um 120.620um
paint m1
box values 57.480um 120.300um 57.710um 122.490um
paint m1
box values 57.465um 120.300um 57.725um 120.620um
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
box values 13.130um 3.350um 47.100um 3.650um
paint m2
box values 7.530um 2.890um 52.700um 3.190um
paint m2
box values 32.285um 13.290um 53.500um 13.590um
paint m2
box values 6.730um 13.290um 27.945um 13.590um
paint m2
box values 43.530um 12.830um 44.325um 13.130um
paint m2
box values 15.905um 12.830um 16.700um 13.130um
paint m2
box values 33.965um 12.830um 42.285um 13.130um
paint m2
box values 17.945um 12.830um 26.265um 13.130um
paint m2
box values 37.440um 15.470um 42.930um 15.770um
paint m2
box values 17.300um 15.470um 22.790um 15.770um
paint m2
box values 33.180um 14.550um 36.970um 14.850um
paint m2
box values 23.260um 14.550um 27.050um 14.850um
paint m2
box values 41.820um 14.550um 51.920um 14.850um
paint m2
box values 8.310um 14.550um 18.410um 14.850um
paint m2
box values 7.340um 14.090um 52.890um 14.390um
paint m2
box values 12.330um 15.010um 47.900um 15.310um
paint m2
box values 4.330um 24.750um 55.900um 25.050um
paint m2
box values 3.530um 25.210um 56.700um 25.510um
paint m2
box values 37.045um 24.290um 42.535um 24.590um
paint m2
box values 17.695um 24.290um 23.185um 24.590um
paint m2
box values 33.930um 26.930um 45.610um 27.230um
paint m2
box values 14.620um 26.930um 26.300um 27.230um
paint m2
box values 32.680um 27.390um 33.890um 27.690um
paint m2
box values 26.340um 27.390um 27.550um 27.690um
paint m2
box values 12.860um 26.470um 47.370um 26.770um
paint m2
box values 12.330um 26.010um 47.900um 26.310um
paint m2
box values 34.360um 27.390um 43.570um 27.690um
paint m2
box values 16.660um 27.390um 25.870um 27.690um
paint m2
box values 33.965um 35.800um 46.005um 36.100um
paint m2
box values 14.225um 35.800um 26.265um 36.100um
paint m2
box values 19.095um 35.340um 39.100um 35.640um
paint m2
box values 21.130um 34.880um 41.135um 35.180um
paint m2
box values 33.930um 37.980um 38.740um 38.280um
paint m2
box values 21.490um 37.980um 26.300um 38.280um
paint m2
box values 12.330um 36.600um 47.900um 36.900um
paint m2
box values 28.720um 37.060um 40.030um 37.360um
paint m2
box values 20.200um 37.520um 33.190um 37.820um
paint m2
box values 29.115um 42.320um 34.300um 42.620um
paint m2
box values 25.930um 41.860um 32.795um 42.160um
paint m2
box values 13.130um 42.780um 47.100um 43.080um
paint m2
box values 12.330um 43.240um 47.900um 43.540um
paint m2
box values 33.930um 45.420um 40.660um 45.720um
paint m2
box values 19.570um 45.420um 26.300um 45.720um
paint m2
box values 13.130um 44.040um 47.100um 44.340um
paint m2
box values 28.540um 44.500um 41.950um 44.800um
paint m2
box values 18.280um 44.960um 33.730um 45.260um
paint m2
box values 28.935um 51.170um 34.300um 51.470um
paint m2
box values 25.930um 50.710um 33.335um 51.010um
paint m2
box values 13.130um 51.630um 47.100um 51.930um
paint m2
box values 12.330um 52.090um 47.900um 52.390um
paint m2
box values 13.930um 55.650um 46.300um 55.950um
paint m2
box values 33.930um 55.190um 35.510um 55.490um
paint m2
box values 25.720um 55.190um 26.300um 55.490um
paint m2
box values 37.930um 55.190um 49.740um 55.490um
paint m2
box values 5.020um 54.270um 55.210um 54.570um
paint m2
box values 4.330um 53.810um 55.900um 54.110um
paint m2
box values 3.530um 52.890um 56.700um 53.190um
paint m2
box values 35.530um 54.730um 52.920um 55.030um
paint m2
box values 4.230um 53.350um 56.000um 53.650um
paint m2
box values 7.165um 64.820um 46.300um 65.120um
paint m2
box values 29.130um 64.360um 50.885um 64.660um
paint m2
box values 31.530um 65.280um 54.065um 65.580um
paint m2
box values 4.330um 65.740um 55.900um 66.040um
paint m2
box values 12.330um 63.900um 47.900um 64.200um
paint m2
box values 32.660um 68.840um 38.300um 69.140um
paint m2
box values 22.500um 68.380um 29.500um 68.680um
paint m2
box values 25.040um 68.840um 31.900um 69.140um
paint m2
box values 4.330um 67.000um 55.900um 67.300um
paint m2
box values 3.530um 66.540um 56.700um 66.840um
paint m2
box values 13.130um 67.920um 47.100um 68.220um
paint m2
box values 35.530um 68.380um 38.520um 68.680um
paint m2
box values 12.330um 67.460um 47.900um 67.760um
paint m2
box values 34.805um 76.330um 40.665um 76.630um
paint m2
box values 30.765um 76.330um 31.900um 76.630um
paint m2
box values 3.530um 76.790um 56.700um 77.090um
paint m2
box values 26.730um 76.330um 28.545um 76.630um
paint m2
box values 10.920um 78.050um 39.480um 78.350um
paint m2
box values 4.410um 77.590um 55.820um 77.890um
paint m2
box values 20.750um 78.510um 49.310um 78.810um
paint m2
box values 7.525um 86.670um 52.705um 86.970um
paint m2
box values 13.065um 86.210um 47.165um 86.510um
paint m2
box values 20.750um 87.930um 49.310um 88.230um
paint m2
box values 5.380um 87.470um 54.850um 87.770um
paint m2
box values 10.920um 88.390um 39.480um 88.690um
paint m2
box values 7.525um 96.550um 52.705um 96.850um
paint m2
box values 13.065um 96.090um 47.165um 96.390um
paint m2
box values 24.330um 99.650um 45.370um 99.950um
paint m2
box values 19.150um 100.110um 40.190um 100.410um
paint m2
box values 13.970um 97.810um 50.550um 98.110um
paint m2
box values 14.730um 98.730um 41.080um 99.030um
paint m2
box values 14.860um 99.190um 45.500um 99.490um
paint m2
box values 9.680um 98.270um 46.260um 98.570um
paint m2
box values 3.710um 97.350um 56.520um 97.650um
paint m2
box values 11.825um 107.570um 48.405um 107.870um
paint m2
box values 6.645um 108.030um 53.585um 108.330um
paint m2
box values 19.150um 111.130um 40.190um 111.430um
paint m2
box values 24.330um 110.210um 45.370um 110.510um
paint m2
box values 13.970um 109.290um 50.550um 109.590um
paint m2
box values 14.860um 110.670um 35.900um 110.970um
paint m2
box values 20.040um 111.590um 41.080um 111.890um
paint m2
box values 9.680um 109.750um 46.260um 110.050um
paint m2
box values 4.500um 108.830um 55.730um 109.130um
paint m2
box values 11.825um 119.050um 48.405um 119.350um
paint m2
box values 6.645um 119.510um 53.585um 119.810um
paint m2
box values 7.845um 121.230um 14.195um 121.530um
paint m2
box values 17.895um 121.230um 22.235um 121.530um
paint m2
box values 27.945um 121.690um 32.285um 121.990um
paint m2
box values 37.995um 121.230um 42.335um 121.530um
paint m2
box values 46.035um 121.230um 49.500um 121.530um
paint m2
box values 5.835um 120.770um 12.185um 121.070um
paint m2
box values 15.885um 120.770um 20.225um 121.070um
paint m2
box values 25.935um 121.230um 34.295um 121.530um
paint m2
box values 40.005um 120.770um 44.345um 121.070um
paint m2
box values 48.045um 120.770um 51.100um 121.070um
paint m2
box values 9.855um 121.690um 24.245um 121.990um
paint m2
box values 29.955um 120.770um 36.305um 121.070um
paint m2
box values 2.475um 120.310um 57.755um 120.610um
paint m2
box values 7.845um 149.890um 26.300um 150.190um
paint m2
box values 13.875um 148.510um 18.215um 148.810um
paint m2
box values 21.915um 148.510um 28.265um 148.810um
paint m2
box values 31.965um 149.890um 38.315um 150.190um
paint m2
box values 42.015um 149.890um 46.355um 150.190um
paint m2
box values 49.130um 149.890um 52.385um 150.190um
paint m2
box values 5.835um 150.350um 25.500um 150.650um
paint m2
box values 11.865um 148.970um 16.205um 149.270um
paint m2
box values 19.905um 148.970um 26.255um 149.270um
paint m2
box values 33.975um 150.350um 40.325um 150.650um
paint m2
box values 44.025um 150.350um 48.365um 150.650um
paint m2
box values 50.730um 150.350um 54.395um 150.650um
paint m2
box values 9.855um 149.430um 31.900um 149.730um
paint m2
box values 23.925um 148.050um 30.275um 148.350um
paint m2
box values 35.985um 149.430um 50.375um 149.730um
paint m2
box values 3.825um 150.810um 56.405um 151.110um
paint m2
box values 29.915um 97.300um 30.315um 109.180um
paint m3
box values 12.315um 0.000um 12.715um 151.160um
paint m3
box values 47.515um 0.000um 47.915um 151.160um
paint m3
box values 29.915um 77.540um 30.315um 87.820um
paint m3
box values 13.115um 0.000um 13.515um 96.900um
paint m3
box values 46.715um 0.000um 47.115um 96.900um
paint m3
box values 13.915um 0.000um 14.315um 65.170um
paint m3
box values 45.915um 0.000um 46.315um 65.170um
paint m3
box values 3.515um 25.160um 3.915um 77.140um
paint m3
box values 56.315um 25.160um 56.715um 77.140um
paint m3
box values 4.315um 24.700um 4.715um 67.350um
paint m3
box values 55.515um 24.700um 55.915um 67.350um
paint m3
box values 25.915um 0.000um 26.315um 55.540um
paint m3
box values 33.915um 0.000um 34.315um 55.540um
paint m3
box values 36.315um 35.750um 36.715um 44.850um
paint m3
box values 23.515um 35.750um 23.915um 45.310um
paint m3
box values 38.715um 24.240um 39.115um 35.690um
paint m3
box values 21.115um 24.240um 21.515um 35.230um
paint m3
box values 38.715um 13.240um 39.115um 15.820um
paint m3
box values 21.115um 13.240um 21.515um 15.820um
paint m3
box values 41.115um 4.680um 41.515um 13.180um
paint m3
box values 18.715um 4.680um 19.115um 13.180um
paint m3
box values 43.515um 0.000um 43.915um 13.180um
paint m3
box values 16.315um 0.000um 16.715um 13.180um
paint m3
box values 34.715um 78.000um 35.115um 88.280um
paint m3
box values 30.715um 3.760um 31.115um 78.400um
paint m3
box values 32.315um 97.760um 32.715um 109.640um
paint m3
box values 31.515um 76.280um 31.915um 149.780um
paint m3
box values 27.515um 98.220um 27.915um 110.100um
paint m3
box values 29.115um 78.460um 29.515um 88.740um
paint m3
box values 28.315um 78.460um 28.715um 98.620um
paint m3
box values 29.115um 64.310um 29.515um 68.730um
paint m3
box values 31.515um 65.230um 31.915um 69.190um
paint m3
box values 26.715um 76.280um 27.115um 154.000um
paint m3
box values 29.115um 107.520um 29.515um 119.400um
paint m3
box values 35.515um 54.680um 35.915um 119.400um
paint m3
box values 30.715um 99.600um 31.115um 111.480um
paint m3
box values 25.915um 99.600um 26.315um 150.240um
paint m3
box values 34.715um 100.060um 35.115um 110.560um
paint m3
box values 25.115um 100.060um 25.515um 150.700um
paint m3
box values 33.115um 99.140um 33.515um 111.940um
paint m3
box values 45.115um 0.000um 45.515um 99.540um
paint m3
box values 24.315um 98.680um 24.715um 111.020um
paint m3
box values 14.715um 0.000um 15.115um 99.080um
paint m3
box values 37.915um 55.140um 38.315um 76.680um
paint m3
box values 49.115um 121.180um 49.515um 150.240um
paint m3
box values 50.715um 120.720um 51.115um 150.700um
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
box values 7.955um 16.230um 18.765um 16.400um
paint mvnsc
box values 7.955um 23.660um 18.765um 23.830um
paint mvnsc
box values 7.415um 16.770um 7.585um 23.290um
paint mvnsc
box values 19.135um 16.770um 19.305um 23.290um
paint mvnsc
box values 7.415um 16.230um 7.585um 16.400um
paint mcon
box values 19.135um 16.230um 19.305um 16.400um
paint mcon
box values 22.295um 16.230um 28.515um 16.400um
paint mvpsc
box values 22.295um 23.420um 28.515um 23.590um
paint mvpsc
box values 21.755um 16.770um 21.925um 23.050um
paint mvpsc
box values 28.885um 16.770um 29.055um 23.050um
paint mvpsc
box values 21.755um 16.230um 21.925um 16.400um
paint mcon
box values 28.885um 16.230um 29.055um 16.400um
paint mcon
box values 31.715um 16.230um 37.935um 16.400um
paint mvpsc
box values 31.715um 23.420um 37.935um 23.590um
paint mvpsc
box values 31.175um 16.770um 31.345um 23.050um
paint mvpsc
box values 38.305um 16.770um 38.475um 23.050um
paint mvpsc
box values 31.175um 16.230um 31.345um 16.400um
paint mcon
box values 38.305um 16.230um 38.475um 16.400um
paint mcon
box values 41.465um 16.230um 52.275um 16.400um
paint mvnsc
box values 41.465um 23.660um 52.275um 23.830um
paint mvnsc
box values 40.925um 16.770um 41.095um 23.290um
paint mvnsc
box values 52.645um 16.770um 52.815um 23.290um
paint mvnsc
box values 40.925um 16.230um 41.095um 16.400um
paint mcon
box values 52.645um 16.230um 52.815um 16.400um
paint mcon
box values 13.475um 28.150um 20.165um 28.320um
paint mvnsc
box values 13.475um 34.250um 20.165um 34.420um
paint mvnsc
box values 12.935um 28.690um 13.105um 33.880um
paint mvnsc
box values 20.535um 28.690um 20.705um 33.880um
paint mvnsc
box values 12.935um 28.150um 13.105um 28.320um
paint mcon
box values 20.535um 28.150um 20.705um 28.320um
paint mcon
box values 23.695um 28.150um 28.515um 28.320um
paint mvpsc
box values 23.695um 34.010um 28.515um 34.180um
paint mvpsc
box values 23.155um 28.690um 23.325um 33.640um
paint mvpsc
box values 28.885um 28.690um 29.055um 33.640um
paint mvpsc
box values 23.155um 28.150um 23.325um 28.320um
paint mcon
box values 28.885um 28.150um 29.055um 28.320um
paint mcon
box values 31.715um 28.150um 36.535um 28.320um
paint mvpsc
box values 31.715um 34.010um 36.535um 34.180um
paint mvpsc
box values 31.175um 28.690um 31.345um 33.640um
paint mvpsc
box values 36.905um 28.690um 37.075um 33.640um
paint mvpsc
box values 31.175um 28.150um 31.345um 28.320um
paint mcon
box values 36.905um 28.150um 37.075um 28.320um
paint mcon
box values 40.065um 28.150um 46.755um 28.320um
paint mvnsc
box values 40.065um 34.250um 46.755um 34.420um
paint mvnsc
box values 39.525um 28.690um 39.695um 33.880um
paint mvnsc
box values 47.125um 28.690um 47.295um 33.880um
paint mvnsc
box values 39.525um 28.150um 39.695um 28.320um
paint mcon
box values 47.125um 28.150um 47.295um 28.320um
paint mcon
box values 20.025um 38.740um 21.985um 38.910um
paint mvpsc
box values 20.025um 41.020um 21.985um 41.190um
paint mvpsc
box values 19.485um 39.280um 19.655um 40.650um
paint mvpsc
box values 22.355um 39.280um 22.525um 40.650um
paint mvpsc
box values 19.485um 38.740um 19.655um 38.910um
paint mcon
box values 22.355um 38.740um 22.525um 38.910um
paint mcon
box values 25.185um 38.740um 35.045um 38.910um
paint mvpsc
box values 25.185um 41.230um 35.045um 41.400um
paint mvpsc
box values 24.645um 39.280um 24.815um 40.860um
paint mvpsc
box values 35.415um 39.280um 35.585um 40.860um
paint mvpsc
box values 24.645um 38.740um 24.815um 38.910um
paint mcon
box values 35.415um 38.740um 35.585um 38.910um
paint mcon
box values 38.245um 38.740um 40.205um 38.910um
paint mvpsc
box values 38.245um 41.020um 40.205um 41.190um
paint mvpsc
box values 37.705um 39.280um 37.875um 40.650um
paint mvpsc
box values 40.575um 39.280um 40.745um 40.650um
paint mvpsc
box values 37.705um 38.740um 37.875um 38.910um
paint mcon
box values 40.575um 38.740um 40.745um 38.910um
paint mcon
box values 17.925um 46.180um 20.245um 46.350um
paint mvnsc
box values 17.925um 48.700um 20.245um 48.870um
paint mvnsc
box values 17.385um 46.720um 17.555um 48.330um
paint mvnsc
box values 20.615um 46.720um 20.785um 48.330um
paint mvnsc
box values 17.385um 46.180um 17.555um 46.350um
paint mcon
box values 20.615um 46.180um 20.785um 46.350um
paint mcon
box values 24.105um 46.180um 36.125um 46.350um
paint mvnsc
box values 24.105um 50.080um 36.125um 50.250um
paint mvnsc
box values 23.565um 46.720um 23.735um 49.710um
paint mvnsc
box values 36.495um 46.720um 36.665um 49.710um
paint mvnsc
box values 23.565um 46.180um 23.735um 46.350um
paint mcon
box values 36.495um 46.180um 36.665um 46.350um
paint mcon
box values 39.985um 46.180um 42.305um 46.350um
paint mvnsc
box values 39.985um 48.700um 42.305um 48.870um
paint mvnsc
box values 39.445um 46.720um 39.615um 48.330um
paint mvnsc
box values 42.675um 46.720um 42.845um 48.330um
paint mvnsc
box values 39.445um 46.180um 39.615um 46.350um
paint mcon
box values 42.675um 46.180um 42.845um 46.350um
paint mcon
box values 4.845um 56.410um 11.985um 56.580um
paint mvpsc
box values 4.845um 63.270um 11.985um 63.440um
paint mvpsc
box values 4.305um 56.950um 4.475um 62.900um
paint mvpsc
box values 12.355um 56.950um 12.525um 62.900um
paint mvpsc
box values 4.305um 56.410um 4.475um 56.580um
paint mcon
box values 12.355um 56.410um 12.525um 56.580um
paint mcon
box values 15.185um 56.410um 46.045um 56.580um
paint mvpsc
box values 15.185um 63.270um 46.045um 63.440um
paint mvpsc
box values 14.645um 56.950um 14.815um 62.900um
paint mvpsc
box values 46.415um 56.950um 46.585um 62.900um
paint mvpsc
box values 14.645um 56.410um 14.815um 56.580um
paint mcon
box values 46.415um 56.410um 46.585um 56.580um
paint mcon
box values 49.245um 56.410um 55.385um 56.580um
paint mvpsc
box values 49.245um 62.270um 55.385um 62.440um
paint mvpsc
box values 48.705um 56.950um 48.875um 61.900um
paint mvpsc
box values 55.755um 56.950um 55.925um 61.900um
paint mvpsc
box values 48.705um 56.410um 48.875um 56.580um
paint mcon
box values 55.755um 56.410um 55.925um 56.580um
paint mcon
box values 17.065um 69.600um 43.165um 69.770um
paint mvnsc
box values 17.065um 75.700um 43.165um 75.870um
paint mvnsc
box values 16.525um 70.140um 16.695um 75.330um
paint mvnsc
box values 43.535um 70.140um 43.705um 75.330um
paint mvnsc
box values 16.525um 69.600um 16.695um 69.770um
paint mcon
box values 43.535um 69.600um 43.705um 69.770um
paint mcon
box values 5.025um 79.270um 55.205um 79.440um
paint mvnsc
box values 5.025um 95.460um 55.205um 95.630um
paint mvnsc
box values 4.485um 79.810um 4.655um 95.090um
paint mvnsc
box values 55.575um 79.810um 55.745um 95.090um
paint mvnsc
box values 4.485um 79.270um 4.655um 79.440um
paint mcon
box values 55.575um 79.270um 55.745um 79.440um
paint mcon
box values 4.325um 100.870um 55.905um 101.040um
paint mvpsc
box values 4.325um 118.420um 55.905um 118.590um
paint mvpsc
box values 3.785um 101.410um 3.955um 118.050um
paint mvpsc
box values 56.275um 101.410um 56.445um 118.050um
paint mvpsc
box values 3.785um 100.870um 3.955um 101.040um
paint mcon
box values 56.275um 100.870um 56.445um 101.040um
paint mcon
box values 3.090um 122.450um 57.140um 122.620um
paint psc
box values 3.090um 147.420um 57.140um 147.590um
paint psc
box values 2.550um 122.990um 2.720um 147.050um
paint psc
box values 57.510um 122.990um 57.680um 147.050um
paint psc
box values 2.550um 122.450um 2.720um 122.620um
paint mcon
box values 57.510um 122.450um 57.680um 122.620um
paint mcon
box values 5.025um 87.365um 55.205um 87.535um
paint mvnsc
box values 4.325um 109.645um 55.905um 109.815um
paint mvpsc
box values 6.755um 13.280um 7.075um 13.600um
paint via3
box values 6.775um 13.300um 7.055um 13.580um
paint via2
box values 7.575um 2.900um 7.855um 3.180um
paint via2
box values 15.935um 12.850um 16.195um 13.110um
paint via1
box values 15.540um 3.830um 15.800um 4.090um
paint via1
box values 16.330um 3.830um 16.590um 4.090um
paint via1
box values 17.975um 12.850um 18.235um 13.110um
paint via1
box values 18.765um 12.850um 19.025um 13.110um
paint via1
box values 17.580um 4.290um 17.840um 4.550um
paint via1
box values 18.370um 3.370um 18.630um 3.630um
paint via1
box values 19.160um 4.290um 19.420um 4.550um
paint via1
box values 20.805um 13.310um 21.065um 13.570um
paint via1
box values 20.410um 4.750um 20.670um 5.010um
paint via1
box values 21.200um 3.370um 21.460um 3.630um
paint via1
box values 25.975um 12.850um 26.235um 13.110um
paint via1
box values 25.580um 4.290um 25.840um 4.550um
paint via1
box values 26.370um 2.910um 26.630um 3.170um
paint via1
box values 27.655um 13.310um 27.915um 13.570um
paint via1
box values 27.260um 4.750um 27.520um 5.010um
paint via1
box values 28.050um 2.910um 28.310um 3.170um
paint via1
box values 32.315um 13.310um 32.575um 13.570um
paint via1
box values 32.710um 4.750um 32.970um 5.010um
paint via1
box values 31.920um 2.910um 32.180um 3.170um
paint via1
box values 33.995um 12.850um 34.255um 13.110um
paint via1
box values 34.390um 4.290um 34.650um 4.550um
paint via1
box values 33.600um 2.910um 33.860um 3.170um
paint via1
box values 39.165um 13.310um 39.425um 13.570um
paint via1
box values 39.560um 4.750um 39.820um 5.010um
paint via1
box values 38.770um 3.370um 39.030um 3.630um
paint via1
box values 41.995um 12.850um 42.255um 13.110um
paint via1
box values 41.205um 12.850um 41.465um 13.110um
paint via1
box values 42.390um 4.290um 42.650um 4.550um
paint via1
box values 41.600um 3.370um 41.860um 3.630um
paint via1
box values 40.810um 4.290um 41.070um 4.550um
paint via1
box values 44.035um 12.850um 44.295um 13.110um
paint via1
box values 44.430um 3.830um 44.690um 4.090um
paint via1
box values 43.640um 3.830um 43.900um 4.090um
paint via1
box values 53.155um 13.280um 53.475um 13.600um
paint via3
box values 53.175um 13.300um 53.455um 13.580um
paint via2
box values 52.375um 2.900um 52.655um 3.180um
paint via2
box values 8.985um 25.230um 9.245um 25.490um
paint via1
box values 10.275um 25.230um 10.535um 25.490um
paint via1
box values 11.565um 25.230um 11.825um 25.490um
paint via1
box values 12.855um 25.230um 13.115um 25.490um
paint via1
box values 14.145um 25.230um 14.405um 25.490um
paint via1
box values 15.435um 25.230um 15.695um 25.490um
paint via1
box values 8.340um 14.570um 8.600um 14.830um
paint via1
box values 9.630um 14.110um 9.890um 14.370um
paint via1
box values 10.920um 14.570um 11.180um 14.830um
paint via1
box values 12.210um 14.110um 12.470um 14.370um
paint via1
box values 13.500um 14.570um 13.760um 14.830um
paint via1
box values 14.790um 14.110um 15.050um 14.370um
paint via1
box values 16.080um 14.570um 16.340um 14.830um
paint via1
box values 17.725um 24.310um 17.985um 24.570um
paint via1
box values 17.330um 15.490um 17.590um 15.750um
paint via1
box values 18.120um 14.570um 18.380um 14.830um
paint via1
box values 22.895um 24.310um 23.155um 24.570um
paint via1
box values 22.500um 15.490um 22.760um 15.750um
paint via1
box values 23.290um 14.570um 23.550um 14.830um
paint via1
box values 24.825um 24.770um 25.085um 25.030um
paint via1
box values 26.115um 24.770um 26.375um 25.030um
paint via1
box values 27.405um 24.770um 27.665um 25.030um
paint via1
box values 24.180um 14.570um 24.440um 14.830um
paint via1
box values 25.470um 15.030um 25.730um 15.290um
paint via1
box values 26.760um 14.570um 27.020um 14.830um
paint via1
box values 28.050um 15.030um 28.310um 15.290um
paint via1
box values 35.145um 24.770um 35.405um 25.030um
paint via1
box values 33.855um 24.770um 34.115um 25.030um
paint via1
box values 32.565um 24.770um 32.825um 25.030um
paint via1
box values 35.790um 14.570um 36.050um 14.830um
paint via1
box values 34.500um 15.030um 34.760um 15.290um
paint via1
box values 33.210um 14.570um 33.470um 14.830um
paint via1
box values 31.920um 15.030um 32.180um 15.290um
paint via1
box values 37.075um 24.310um 37.335um 24.570um
paint via1
box values 37.470um 15.490um 37.730um 15.750um
paint via1
box values 36.680um 14.570um 36.940um 14.830um
paint via1
box values 42.245um 24.310um 42.505um 24.570um
paint via1
box values 42.640um 15.490um 42.900um 15.750um
paint via1
box values 41.850um 14.570um 42.110um 14.830um
paint via1
box values 50.985um 25.230um 51.245um 25.490um
paint via1
box values 49.695um 25.230um 49.955um 25.490um
paint via1
box values 48.405um 25.230um 48.665um 25.490um
paint via1
box values 47.115um 25.230um 47.375um 25.490um
paint via1
box values 45.825um 25.230um 46.085um 25.490um
paint via1
box values 44.535um 25.230um 44.795um 25.490um
paint via1
box values 51.630um 14.570um 51.890um 14.830um
paint via1
box values 50.340um 14.110um 50.600um 14.370um
paint via1
box values 49.050um 14.570um 49.310um 14.830um
paint via1
box values 47.760um 14.110um 48.020um 14.370um
paint via1
box values 46.470um 14.570um 46.730um 14.830um
paint via1
box values 45.180um 14.110um 45.440um 14.370um
paint via1
box values 43.890um 14.570um 44.150um 14.830um
paint via1
box values 14.255um 35.820um 14.515um 36.080um
paint via1
box values 15.045um 35.820um 15.305um 36.080um
paint via1
box values 13.860um 26.030um 14.120um 26.290um
paint via1
box values 14.650um 26.950um 14.910um 27.210um
paint via1
box values 15.440um 26.030um 15.700um 26.290um
paint via1
box values 17.085um 35.820um 17.345um 36.080um
paint via1
box values 16.690um 27.410um 16.950um 27.670um
paint via1
box values 17.480um 26.490um 17.740um 26.750um
paint via1
box values 19.125um 35.360um 19.385um 35.620um
paint via1
box values 18.730um 27.410um 18.990um 27.670um
paint via1
box values 19.520um 26.490um 19.780um 26.750um
paint via1
box values 24.295um 35.820um 24.555um 36.080um
paint via1
box values 23.900um 26.490um 24.160um 26.750um
paint via1
box values 24.690um 26.950um 24.950um 27.210um
paint via1
box values 25.975um 35.820um 26.235um 36.080um
paint via1
box values 25.580um 27.410um 25.840um 27.670um
paint via1
box values 26.370um 27.410um 26.630um 27.670um
paint via1
box values 27.655um 35.360um 27.915um 35.620um
paint via1
box values 27.260um 27.410um 27.520um 27.670um
paint via1
box values 28.050um 26.030um 28.310um 26.290um
paint via1
box values 32.315um 34.900um 32.575um 35.160um
paint via1
box values 32.710um 27.410um 32.970um 27.670um
paint via1
box values 31.920um 26.030um 32.180um 26.290um
paint via1
box values 33.995um 35.820um 34.255um 36.080um
paint via1
box values 34.390um 27.410um 34.650um 27.670um
paint via1
box values 33.600um 27.410um 33.860um 27.670um
paint via1
box values 35.675um 35.820um 35.935um 36.080um
paint via1
box values 36.070um 26.490um 36.330um 26.750um
paint via1
box values 35.280um 26.950um 35.540um 27.210um
paint via1
box values 40.845um 34.900um 41.105um 35.160um
paint via1
box values 41.240um 27.410um 41.500um 27.670um
paint via1
box values 40.450um 26.490um 40.710um 26.750um
paint via1
box values 42.885um 35.820um 43.145um 36.080um
paint via1
box values 43.280um 27.410um 43.540um 27.670um
paint via1
box values 42.490um 26.490um 42.750um 26.750um
paint via1
box values 45.715um 35.820um 45.975um 36.080um
paint via1
box values 44.925um 35.820um 45.185um 36.080um
paint via1
box values 46.110um 26.030um 46.370um 26.290um
paint via1
box values 45.320um 26.950um 45.580um 27.210um
paint via1
box values 44.530um 26.030um 44.790um 26.290um
paint via1
box values 20.875um 42.800um 21.135um 43.060um
paint via1
box values 20.230um 37.540um 20.490um 37.800um
paint via1
box values 21.520um 38.000um 21.780um 38.260um
paint via1
box values 25.785um 43.260um 26.045um 43.520um
paint via1
box values 25.390um 36.620um 25.650um 36.880um
paint via1
box values 26.180um 36.620um 26.440um 36.880um
paint via1
box values 27.465um 41.880um 27.725um 42.140um
paint via1
box values 27.070um 37.540um 27.330um 37.800um
paint via1
box values 27.860um 36.620um 28.120um 36.880um
paint via1
box values 29.145um 42.340um 29.405um 42.600um
paint via1
box values 28.750um 37.080um 29.010um 37.340um
paint via1
box values 29.540um 36.620um 29.800um 36.880um
paint via1
box values 30.825um 42.340um 31.085um 42.600um
paint via1
box values 31.220um 37.080um 31.480um 37.340um
paint via1
box values 30.430um 36.620um 30.690um 36.880um
paint via1
box values 32.505um 41.880um 32.765um 42.140um
paint via1
box values 32.900um 37.540um 33.160um 37.800um
paint via1
box values 32.110um 36.620um 32.370um 36.880um
paint via1
box values 34.185um 43.260um 34.445um 43.520um
paint via1
box values 34.580um 36.620um 34.840um 36.880um
paint via1
box values 33.790um 36.620um 34.050um 36.880um
paint via1
box values 39.095um 42.800um 39.355um 43.060um
paint via1
box values 39.740um 37.080um 40.000um 37.340um
paint via1
box values 38.450um 38.000um 38.710um 38.260um
paint via1
box values 18.955um 52.110um 19.215um 52.370um
paint via1
box values 18.310um 44.980um 18.570um 45.240um
paint via1
box values 19.600um 45.440um 19.860um 45.700um
paint via1
box values 24.885um 51.650um 25.145um 51.910um
paint via1
box values 24.490um 44.060um 24.750um 44.320um
paint via1
box values 25.280um 44.060um 25.540um 44.320um
paint via1
box values 26.925um 50.730um 27.185um 50.990um
paint via1
box values 26.530um 44.980um 26.790um 45.240um
paint via1
box values 27.320um 44.060um 27.580um 44.320um
paint via1
box values 28.965um 51.190um 29.225um 51.450um
paint via1
box values 28.570um 44.520um 28.830um 44.780um
paint via1
box values 29.360um 44.060um 29.620um 44.320um
paint via1
box values 31.005um 51.190um 31.265um 51.450um
paint via1
box values 31.400um 44.520um 31.660um 44.780um
paint via1
box values 30.610um 44.060um 30.870um 44.320um
paint via1
box values 33.045um 50.730um 33.305um 50.990um
paint via1
box values 33.440um 44.980um 33.700um 45.240um
paint via1
box values 32.650um 44.060um 32.910um 44.320um
paint via1
box values 35.085um 51.650um 35.345um 51.910um
paint via1
box values 35.480um 44.060um 35.740um 44.320um
paint via1
box values 34.690um 44.060um 34.950um 44.320um
paint via1
box values 41.015um 52.110um 41.275um 52.370um
paint via1
box values 41.660um 44.520um 41.920um 44.780um
paint via1
box values 40.370um 45.440um 40.630um 45.700um
paint via1
box values 7.195um 64.840um 7.455um 65.100um
paint via1
box values 5.050um 54.290um 5.310um 54.550um
paint via1
box values 9.340um 53.370um 9.600um 53.630um
paint via1
box values 10.875um 65.760um 11.135um 66.020um
paint via1
box values 10.230um 53.830um 10.490um 54.090um
paint via1
box values 11.520um 53.370um 11.780um 53.630um
paint via1
box values 17.535um 63.920um 17.795um 64.180um
paint via1
box values 15.390um 53.370um 15.650um 53.630um
paint via1
box values 19.680um 53.370um 19.940um 53.630um
paint via1
box values 22.715um 64.840um 22.975um 65.100um
paint via1
box values 20.570um 55.670um 20.830um 55.930um
paint via1
box values 24.860um 53.370um 25.120um 53.630um
paint via1
box values 27.895um 64.840um 28.155um 65.100um
paint via1
box values 25.750um 55.210um 26.010um 55.470um
paint via1
box values 30.040um 53.370um 30.300um 53.630um
paint via1
box values 33.075um 64.840um 33.335um 65.100um
paint via1
box values 35.220um 55.210um 35.480um 55.470um
paint via1
box values 30.930um 53.370um 31.190um 53.630um
paint via1
box values 38.255um 64.840um 38.515um 65.100um
paint via1
box values 40.400um 52.910um 40.660um 53.170um
paint via1
box values 36.110um 53.370um 36.370um 53.630um
paint via1
box values 43.435um 63.920um 43.695um 64.180um
paint via1
box values 45.580um 53.370um 45.840um 53.630um
paint via1
box values 41.290um 53.370um 41.550um 53.630um
paint via1
box values 50.595um 64.380um 50.855um 64.640um
paint via1
box values 49.450um 55.210um 49.710um 55.470um
paint via1
box values 51.740um 54.290um 52.000um 54.550um
paint via1
box values 53.775um 65.300um 54.035um 65.560um
paint via1
box values 52.630um 54.750um 52.890um 55.010um
paint via1
box values 54.920um 54.290um 55.180um 54.550um
paint via1
box values 18.095um 76.810um 18.355um 77.070um
paint via1
box values 17.450um 66.560um 17.710um 66.820um
paint via1
box values 18.740um 67.940um 19.000um 68.200um
paint via1
box values 20.635um 76.810um 20.895um 77.070um
paint via1
box values 19.990um 67.020um 20.250um 67.280um
paint via1
box values 21.280um 67.940um 21.540um 68.200um
paint via1
box values 23.175um 76.810um 23.435um 77.070um
paint via1
box values 22.530um 68.400um 22.790um 68.660um
paint via1
box values 23.820um 67.940um 24.080um 68.200um
paint via1
box values 25.715um 76.810um 25.975um 77.070um
paint via1
box values 25.070um 68.860um 25.330um 69.120um
paint via1
box values 26.360um 67.940um 26.620um 68.200um
paint via1
box values 28.255um 76.350um 28.515um 76.610um
paint via1
box values 27.610um 67.480um 27.870um 67.740um
paint via1
box values 28.900um 68.400um 29.160um 68.660um
paint via1
box values 30.795um 76.350um 31.055um 76.610um
paint via1
box values 30.150um 67.480um 30.410um 67.740um
paint via1
box values 31.440um 68.860um 31.700um 69.120um
paint via1
box values 34.835um 76.350um 35.095um 76.610um
paint via1
box values 32.690um 68.860um 32.950um 69.120um
paint via1
box values 36.980um 67.940um 37.240um 68.200um
paint via1
box values 40.375um 76.350um 40.635um 76.610um
paint via1
box values 38.230um 68.400um 38.490um 68.660um
paint via1
box values 42.520um 67.940um 42.780um 68.200um
paint via1
box values 7.555um 86.690um 7.815um 86.950um
paint via1
box values 5.410um 77.610um 5.670um 77.870um
paint via1
box values 9.700um 77.610um 9.960um 77.870um
paint via1
box values 13.095um 86.230um 13.355um 86.490um
paint via1
box values 17.385um 86.230um 17.645um 86.490um
paint via1
box values 10.950um 78.070um 11.210um 78.330um
paint via1
box values 15.240um 77.610um 15.500um 77.870um
paint via1
box values 19.530um 78.070um 19.790um 78.330um
paint via1
box values 22.925um 86.230um 23.185um 86.490um
paint via1
box values 27.215um 86.230um 27.475um 86.490um
paint via1
box values 20.780um 78.530um 21.040um 78.790um
paint via1
box values 25.070um 77.610um 25.330um 77.870um
paint via1
box values 29.360um 78.530um 29.620um 78.790um
paint via1
box values 32.755um 86.230um 33.015um 86.490um
paint via1
box values 37.045um 86.230um 37.305um 86.490um
paint via1
box values 30.610um 78.070um 30.870um 78.330um
paint via1
box values 34.900um 77.610um 35.160um 77.870um
paint via1
box values 39.190um 78.070um 39.450um 78.330um
paint via1
box values 42.585um 86.230um 42.845um 86.490um
paint via1
box values 46.875um 86.230um 47.135um 86.490um
paint via1
box values 40.440um 78.530um 40.700um 78.790um
paint via1
box values 44.730um 77.610um 44.990um 77.870um
paint via1
box values 49.020um 78.530um 49.280um 78.790um
paint via1
box values 52.415um 86.690um 52.675um 86.950um
paint via1
box values 50.270um 77.610um 50.530um 77.870um
paint via1
box values 54.560um 77.610um 54.820um 77.870um
paint via1
box values 7.555um 96.570um 7.815um 96.830um
paint via1
box values 5.410um 87.490um 5.670um 87.750um
paint via1
box values 9.700um 87.490um 9.960um 87.750um
paint via1
box values 13.095um 96.110um 13.355um 96.370um
paint via1
box values 17.385um 96.110um 17.645um 96.370um
paint via1
box values 10.950um 88.410um 11.210um 88.670um
paint via1
box values 15.240um 87.490um 15.500um 87.750um
paint via1
box values 19.530um 88.410um 19.790um 88.670um
paint via1
box values 22.925um 96.110um 23.185um 96.370um
paint via1
box values 27.215um 96.110um 27.475um 96.370um
paint via1
box values 20.780um 87.950um 21.040um 88.210um
paint via1
box values 25.070um 87.490um 25.330um 87.750um
paint via1
box values 29.360um 87.950um 29.620um 88.210um
paint via1
box values 32.755um 96.110um 33.015um 96.370um
paint via1
box values 37.045um 96.110um 37.305um 96.370um
paint via1
box values 30.610um 88.410um 30.870um 88.670um
paint via1
box values 34.900um 87.490um 35.160um 87.750um
paint via1
box values 39.190um 88.410um 39.450um 88.670um
paint via1
box values 42.585um 96.110um 42.845um 96.370um
paint via1
box values 46.875um 96.110um 47.135um 96.370um
paint via1
box values 40.440um 87.950um 40.700um 88.210um
paint via1
box values 44.730um 87.490um 44.990um 87.750um
paint via1
box values 49.020um 87.950um 49.280um 88.210um
paint via1
box values 52.415um 96.570um 52.675um 96.830um
paint via1
box values 50.270um 87.490um 50.530um 87.750um
paint via1
box values 54.560um 87.490um 54.820um 87.750um
paint via1
box values 6.675um 108.050um 6.935um 108.310um
paint via1
box values 4.530um 97.370um 4.790um 97.630um
paint via1
box values 8.820um 97.370um 9.080um 97.630um
paint via1
box values 11.855um 107.590um 12.115um 107.850um
paint via1
box values 9.710um 98.290um 9.970um 98.550um
paint via1
box values 14.000um 97.830um 14.260um 98.090um
paint via1
box values 17.035um 107.590um 17.295um 107.850um
paint via1
box values 14.890um 99.210um 15.150um 99.470um
paint via1
box values 19.180um 100.130um 19.440um 100.390um
paint via1
box values 22.215um 107.590um 22.475um 107.850um
paint via1
box values 20.070um 98.750um 20.330um 99.010um
paint via1
box values 24.360um 99.670um 24.620um 99.930um
paint via1
box values 27.395um 107.590um 27.655um 107.850um
paint via1
box values 25.250um 98.290um 25.510um 98.550um
paint via1
box values 29.540um 97.830um 29.800um 98.090um
paint via1
box values 32.575um 107.590um 32.835um 107.850um
paint via1
box values 30.430um 98.290um 30.690um 98.550um
paint via1
box values 34.720um 97.830um 34.980um 98.090um
paint via1
box values 37.755um 107.590um 38.015um 107.850um
paint via1
box values 35.610um 99.210um 35.870um 99.470um
paint via1
box values 39.900um 100.130um 40.160um 100.390um
paint via1
box values 42.935um 107.590um 43.195um 107.850um
paint via1
box values 40.790um 98.750um 41.050um 99.010um
paint via1
box values 45.080um 99.670um 45.340um 99.930um
paint via1
box values 48.115um 107.590um 48.375um 107.850um
paint via1
box values 45.970um 98.290um 46.230um 98.550um
paint via1
box values 50.260um 97.830um 50.520um 98.090um
paint via1
box values 53.295um 108.050um 53.555um 108.310um
paint via1
box values 51.150um 97.370um 51.410um 97.630um
paint via1
box values 55.440um 97.370um 55.700um 97.630um
paint via1
box values 6.675um 119.530um 6.935um 119.790um
paint via1
box values 4.530um 108.850um 4.790um 109.110um
paint via1
box values 8.820um 108.850um 9.080um 109.110um
paint via1
box values 11.855um 119.070um 12.115um 119.330um
paint via1
box values 9.710um 109.770um 9.970um 110.030um
paint via1
box values 14.000um 109.310um 14.260um 109.570um
paint via1
box values 17.035um 119.070um 17.295um 119.330um
paint via1
box values 14.890um 110.690um 15.150um 110.950um
paint via1
box values 19.180um 111.150um 19.440um 111.410um
paint via1
box values 22.215um 119.070um 22.475um 119.330um
paint via1
box values 20.070um 111.610um 20.330um 111.870um
paint via1
box values 24.360um 110.230um 24.620um 110.490um
paint via1
box values 27.395um 119.070um 27.655um 119.330um
paint via1
box values 25.250um 109.770um 25.510um 110.030um
paint via1
box values 29.540um 109.310um 29.800um 109.570um
paint via1
box values 32.575um 119.070um 32.835um 119.330um
paint via1
box values 30.430um 109.770um 30.690um 110.030um
paint via1
box values 34.720um 109.310um 34.980um 109.570um
paint via1
box values 37.755um 119.070um 38.015um 119.330um
paint via1
box values 35.610um 110.690um 35.870um 110.950um
paint via1
box values 39.900um 111.150um 40.160um 111.410um
paint via1
box values 42.935um 119.070um 43.195um 119.330um
paint via1
box values 40.790um 111.610um 41.050um 111.870um
paint via1
box values 45.080um 110.230um 45.340um 110.490um
paint via1
box values 48.115um 119.070um 48.375um 119.330um
paint via1
box values 45.970um 109.770um 46.230um 110.030um
paint via1
box values 50.260um 109.310um 50.520um 109.570um
paint via1
box values 53.295um 119.530um 53.555um 119.790um
paint via1
box values 51.150um 108.850um 51.410um 109.110um
paint via1
box values 55.440um 108.850um 55.700um 109.110um
paint via1
box values 3.855um 120.330um 4.115um 120.590um
paint via1
box values 3.855um 150.830um 4.115um 151.090um
paint via1
box values 5.865um 120.790um 6.125um 121.050um
paint via1
box values 5.865um 150.370um 6.125um 150.630um
paint via1
box values 7.875um 121.250um 8.135um 121.510um
paint via1
box values 7.875um 149.910um 8.135um 150.170um
paint via1
box values 9.885um 121.710um 10.145um 121.970um
paint via1
box values 9.885um 149.450um 10.145um 149.710um
paint via1
box values 11.895um 120.790um 12.155um 121.050um
paint via1
box values 11.895um 148.990um 12.155um 149.250um
paint via1
box values 13.905um 121.250um 14.165um 121.510um
paint via1
box values 13.905um 148.530um 14.165um 148.790um
paint via1
box values 15.915um 120.790um 16.175um 121.050um
paint via1
box values 15.915um 148.990um 16.175um 149.250um
paint via1
box values 17.925um 121.250um 18.185um 121.510um
paint via1
box values 17.925um 148.530um 18.185um 148.790um
paint via1
box values 19.935um 120.790um 20.195um 121.050um
paint via1
box values 19.935um 148.990um 20.195um 149.250um
paint via1
box values 21.945um 121.250um 22.205um 121.510um
paint via1
box values 21.945um 148.530um 22.205um 148.790um
paint via1
box values 23.955um 121.710um 24.215um 121.970um
paint via1
box values 23.955um 148.070um 24.215um 148.330um
paint via1
box values 25.965um 121.250um 26.225um 121.510um
paint via1
box values 25.965um 148.990um 26.225um 149.250um
paint via1
box values 27.975um 121.710um 28.235um 121.970um
paint via1
box values 27.975um 148.530um 28.235um 148.790um
paint via1
box values 29.985um 120.790um 30.245um 121.050um
paint via1
box values 29.985um 148.070um 30.245um 148.330um
paint via1
box values 31.995um 121.710um 32.255um 121.970um
paint via1
box values 31.995um 149.910um 32.255um 150.170um
paint via1
box values 34.005um 121.250um 34.265um 121.510um
paint via1
box values 34.005um 150.370um 34.265um 150.630um
paint via1
box values 36.015um 120.790um 36.275um 121.050um
paint via1
box values 36.015um 149.450um 36.275um 149.710um
paint via1
box values 38.025um 121.250um 38.285um 121.510um
paint via1
box values 38.025um 149.910um 38.285um 150.170um
paint via1
box values 40.035um 120.790um 40.295um 121.050um
paint via1
box values 40.035um 150.370um 40.295um 150.630um
paint via1
box values 42.045um 121.250um 42.305um 121.510um
paint via1
box values 42.045um 149.910um 42.305um 150.170um
paint via1
box values 44.055um 120.790um 44.315um 121.050um
paint via1
box values 44.055um 150.370um 44.315um 150.630um
paint via1
box values 46.065um 121.250um 46.325um 121.510um
paint via1
box values 46.065um 149.910um 46.325um 150.170um
paint via1
box values 48.075um 120.790um 48.335um 121.050um
paint via1
box values 48.075um 150.370um 48.335um 150.630um
paint via1
box values 50.085um 120.330um 50.345um 120.590um
paint via1
box values 50.085um 149.450um 50.345um 149.710um
paint via1
box values 52.095um 120.330um 52.355um 120.590um
paint via1
box values 52.095um 149.910um 52.355um 150.170um
paint via1
box values 54.105um 120.330um 54.365um 120.590um
paint via1
box values 54.105um 150.370um 54.365um 150.630um
paint via1
box values 56.115um 120.330um 56.375um 120.590um
paint via1
box values 56.115um 150.830um 56.375um 151.090um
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
box values 7.370um 14.110um 7.630um 14.370um
paint via1
box values 19.090um 14.110um 19.350um 14.370um
paint via1
box values 21.710um 15.030um 21.970um 15.290um
paint via1
box values 28.840um 15.030um 29.100um 15.290um
paint via1
box values 31.130um 15.030um 31.390um 15.290um
paint via1
box values 38.260um 15.030um 38.520um 15.290um
paint via1
box values 40.880um 14.110um 41.140um 14.370um
paint via1
box values 52.600um 14.110um 52.860um 14.370um
paint via1
box values 12.890um 26.490um 13.150um 26.750um
paint via1
box values 20.490um 26.490um 20.750um 26.750um
paint via1
box values 23.110um 26.030um 23.370um 26.290um
paint via1
box values 28.840um 26.030um 29.100um 26.290um
paint via1
box values 31.130um 26.030um 31.390um 26.290um
paint via1
box values 36.860um 26.030um 37.120um 26.290um
paint via1
box values 39.480um 26.490um 39.740um 26.750um
paint via1
box values 47.080um 26.490um 47.340um 26.750um
paint via1
box values 19.440um 36.620um 19.700um 36.880um
paint via1
box values 22.310um 36.620um 22.570um 36.880um
paint via1
box values 24.600um 36.620um 24.860um 36.880um
paint via1
box values 35.370um 36.620um 35.630um 36.880um
paint via1
box values 37.660um 36.620um 37.920um 36.880um
paint via1
box values 40.530um 36.620um 40.790um 36.880um
paint via1
box values 17.340um 44.060um 17.600um 44.320um
paint via1
box values 20.570um 44.060um 20.830um 44.320um
paint via1
box values 23.520um 44.060um 23.780um 44.320um
paint via1
box values 36.450um 44.060um 36.710um 44.320um
paint via1
box values 39.400um 44.060um 39.660um 44.320um
paint via1
box values 42.630um 44.060um 42.890um 44.320um
paint via1
box values 4.260um 53.370um 4.520um 53.630um
paint via1
box values 12.310um 53.370um 12.570um 53.630um
paint via1
box values 14.600um 53.370um 14.860um 53.630um
paint via1
box values 46.370um 53.370um 46.630um 53.630um
paint via1
box values 48.660um 53.370um 48.920um 53.630um
paint via1
box values 55.710um 53.370um 55.970um 53.630um
paint via1
box values 16.480um 67.940um 16.740um 68.200um
paint via1
box values 43.490um 67.940um 43.750um 68.200um
paint via1
box values 4.440um 77.610um 4.700um 77.870um
paint via1
box values 55.530um 77.610um 55.790um 77.870um
paint via1
box values 3.740um 97.370um 4.000um 97.630um
paint via1
box values 56.230um 97.370um 56.490um 97.630um
paint via1
box values 2.505um 120.330um 2.765um 120.590um
paint via1
box values 57.465um 120.330um 57.725um 120.590um
paint via1
box values 29.975um 108.040um 30.255um 108.320um
paint via2
box values 29.975um 108.840um 30.255um 109.120um
paint via2
box values 29.975um 97.360um 30.255um 97.640um
paint via2
box values 12.375um 2.900um 12.655um 3.180um
paint via2
box values 12.375um 15.020um 12.655um 15.300um
paint via2
box values 12.375um 26.020um 12.655um 26.300um
paint via2
box values 12.375um 36.610um 12.655um 36.890um
paint via2
box values 12.375um 43.250um 12.655um 43.530um
paint via2
box values 12.375um 52.100um 12.655um 52.380um
paint via2
box values 12.375um 53.360um 12.655um 53.640um
paint via2
box values 12.375um 63.910um 12.655um 64.190um
paint via2
box values 12.375um 67.470um 12.655um 67.750um
paint via2
box values 12.375um 97.360um 12.655um 97.640um
paint via2
box values 12.375um 119.520um 12.655um 119.800um
paint via2
box values 12.375um 120.320um 12.655um 120.600um
paint via2
box values 12.375um 150.820um 12.655um 151.100um
paint via2
box values 47.575um 2.900um 47.855um 3.180um
paint via2
box values 47.575um 15.020um 47.855um 15.300um
paint via2
box values 47.575um 26.020um 47.855um 26.300um
paint via2
box values 47.575um 36.610um 47.855um 36.890um
paint via2
box values 47.575um 43.250um 47.855um 43.530um
paint via2
box values 47.575um 52.100um 47.855um 52.380um
paint via2
box values 47.575um 53.360um 47.855um 53.640um
paint via2
box values 47.575um 63.910um 47.855um 64.190um
paint via2
box values 47.575um 67.470um 47.855um 67.750um
paint via2
box values 47.575um 97.360um 47.855um 97.640um
paint via2
box values 47.575um 119.520um 47.855um 119.800um
paint via2
box values 47.575um 120.320um 47.855um 120.600um
paint via2
box values 47.575um 150.820um 47.855um 151.100um
paint via2
box values 29.975um 86.680um 30.255um 86.960um
paint via2
box values 29.975um 87.480um 30.255um 87.760um
paint via2
box values 29.975um 77.600um 30.255um 77.880um
paint via2
box values 13.175um 3.360um 13.455um 3.640um
paint via2
box values 13.175um 14.100um 13.455um 14.380um
paint via2
box values 13.175um 26.480um 13.455um 26.760um
paint via2
box values 13.175um 42.790um 13.455um 43.070um
paint via2
box values 13.175um 44.050um 13.455um 44.330um
paint via2
box values 13.175um 51.640um 13.455um 51.920um
paint via2
box values 13.175um 67.930um 13.455um 68.210um
paint via2
box values 13.175um 77.600um 13.455um 77.880um
paint via2
box values 13.175um 96.560um 13.455um 96.840um
paint via2
box values 46.775um 3.360um 47.055um 3.640um
paint via2
box values 46.775um 14.100um 47.055um 14.380um
paint via2
box values 46.775um 26.480um 47.055um 26.760um
paint via2
box values 46.775um 42.790um 47.055um 43.070um
paint via2
box values 46.775um 44.050um 47.055um 44.330um
paint via2
box values 46.775um 51.640um 47.055um 51.920um
paint via2
box values 46.775um 67.930um 47.055um 68.210um
paint via2
box values 46.775um 77.600um 47.055um 77.880um
paint via2
box values 46.775um 96.560um 47.055um 96.840um
paint via2
box values 13.975um 55.660um 14.255um 55.940um
paint via2
box values 13.975um 64.830um 14.255um 65.110um
paint via2
box values 45.975um 55.660um 46.255um 55.940um
paint via2
box values 45.975um 64.830um 46.255um 65.110um
paint via2
box values 3.575um 25.220um 3.855um 25.500um
paint via2
box values 3.575um 52.900um 3.855um 53.180um
paint via2
box values 3.575um 66.550um 3.855um 66.830um
paint via2
box values 3.575um 76.800um 3.855um 77.080um
paint via2
box values 56.375um 25.220um 56.655um 25.500um
paint via2
box values 56.375um 52.900um 56.655um 53.180um
paint via2
box values 56.375um 66.550um 56.655um 66.830um
paint via2
box values 56.375um 76.800um 56.655um 77.080um
paint via2
box values 4.375um 24.760um 4.655um 25.040um
paint via2
box values 4.375um 53.820um 4.655um 54.100um
paint via2
box values 4.375um 65.750um 4.655um 66.030um
paint via2
box values 4.375um 67.010um 4.655um 67.290um
paint via2
box values 55.575um 24.760um 55.855um 25.040um
paint via2
box values 55.575um 53.820um 55.855um 54.100um
paint via2
box values 55.575um 65.750um 55.855um 66.030um
paint via2
box values 55.575um 67.010um 55.855um 67.290um
paint via2
box values 25.975um 26.940um 26.255um 27.220um
paint via2
box values 25.975um 37.990um 26.255um 38.270um
paint via2
box values 25.975um 41.870um 26.255um 42.150um
paint via2
box values 25.975um 45.430um 26.255um 45.710um
paint via2
box values 25.975um 50.720um 26.255um 51.000um
paint via2
box values 25.975um 55.200um 26.255um 55.480um
paint via2
box values 33.975um 26.940um 34.255um 27.220um
paint via2
box values 33.975um 37.990um 34.255um 38.270um
paint via2
box values 33.975um 42.330um 34.255um 42.610um
paint via2
box values 33.975um 45.430um 34.255um 45.710um
paint via2
box values 33.975um 51.180um 34.255um 51.460um
paint via2
box values 33.975um 55.200um 34.255um 55.480um
paint via2
box values 36.375um 35.810um 36.655um 36.090um
paint via2
box values 36.375um 37.070um 36.655um 37.350um
paint via2
box values 36.375um 44.510um 36.655um 44.790um
paint via2
box values 23.575um 35.810um 23.855um 36.090um
paint via2
box values 23.575um 37.530um 23.855um 37.810um
paint via2
box values 23.575um 44.970um 23.855um 45.250um
paint via2
box values 38.775um 24.300um 39.055um 24.580um
paint via2
box values 38.775um 27.400um 39.055um 27.680um
paint via2
box values 38.775um 35.350um 39.055um 35.630um
paint via2
box values 21.175um 24.300um 21.455um 24.580um
paint via2
box values 21.175um 27.400um 21.455um 27.680um
paint via2
box values 21.175um 34.890um 21.455um 35.170um
paint via2
box values 38.775um 13.300um 39.055um 13.580um
paint via2
box values 38.775um 15.480um 39.055um 15.760um
paint via2
box values 21.175um 13.300um 21.455um 13.580um
paint via2
box values 21.175um 15.480um 21.455um 15.760um
paint via2
box values 41.175um 4.740um 41.455um 5.020um
paint via2
box values 41.175um 12.840um 41.455um 13.120um
paint via2
box values 18.775um 4.740um 19.055um 5.020um
paint via2
box values 18.775um 12.840um 19.055um 13.120um
paint via2
box values 43.575um 4.280um 43.855um 4.560um
paint via2
box values 43.575um 12.840um 43.855um 13.120um
paint via2
box values 16.375um 4.280um 16.655um 4.560um
paint via2
box values 16.375um 12.840um 16.655um 13.120um
paint via2
box values 34.775um 87.940um 35.055um 88.220um
paint via2
box values 34.775um 78.060um 35.055um 78.340um
paint via2
box values 30.775um 3.820um 31.055um 4.100um
paint via2
box values 30.775um 78.060um 31.055um 78.340um
paint via2
box values 32.375um 109.300um 32.655um 109.580um
paint via2
box values 32.375um 97.820um 32.655um 98.100um
paint via2
box values 31.575um 76.340um 31.855um 76.620um
paint via2
box values 31.575um 97.820um 31.855um 98.100um
paint via2
box values 31.575um 149.440um 31.855um 149.720um
paint via2
box values 27.575um 109.760um 27.855um 110.040um
paint via2
box values 27.575um 98.280um 27.855um 98.560um
paint via2
box values 29.175um 86.220um 29.455um 86.500um
paint via2
box values 29.175um 88.400um 29.455um 88.680um
paint via2
box values 29.175um 78.520um 29.455um 78.800um
paint via2
box values 28.375um 78.520um 28.655um 78.800um
paint via2
box values 28.375um 96.100um 28.655um 96.380um
paint via2
box values 28.375um 98.280um 28.655um 98.560um
paint via2
box values 29.175um 64.370um 29.455um 64.650um
paint via2
box values 29.175um 68.390um 29.455um 68.670um
paint via2
box values 31.575um 65.290um 31.855um 65.570um
paint via2
box values 31.575um 68.850um 31.855um 69.130um
paint via2
box values 26.775um 76.340um 27.055um 76.620um
paint via2
box values 29.175um 107.580um 29.455um 107.860um
paint via2
box values 29.175um 119.060um 29.455um 119.340um
paint via2
box values 35.575um 54.740um 35.855um 55.020um
paint via2
box values 35.575um 68.390um 35.855um 68.670um
paint via2
box values 35.575um 119.060um 35.855um 119.340um
paint via2
box values 30.775um 111.140um 31.055um 111.420um
paint via2
box values 30.775um 99.660um 31.055um 99.940um
paint via2
box values 25.975um 99.660um 26.255um 99.940um
paint via2
box values 25.975um 149.900um 26.255um 150.180um
paint via2
box values 34.775um 110.220um 35.055um 110.500um
paint via2
box values 34.775um 100.120um 35.055um 100.400um
paint via2
box values 25.175um 100.120um 25.455um 100.400um
paint via2
box values 25.175um 150.360um 25.455um 150.640um
paint via2
box values 33.175um 111.600um 33.455um 111.880um
paint via2
box values 33.175um 99.200um 33.455um 99.480um
paint via2
box values 45.175um 3.820um 45.455um 4.100um
paint via2
box values 45.175um 99.200um 45.455um 99.480um
paint via2
box values 24.375um 110.680um 24.655um 110.960um
paint via2
box values 24.375um 98.740um 24.655um 99.020um
paint via2
box values 14.775um 3.820um 15.055um 4.100um
paint via2
box values 14.775um 98.740um 15.055um 99.020um
paint via2
box values 37.975um 55.200um 38.255um 55.480um
paint via2
box values 37.975um 68.850um 38.255um 69.130um
paint via2
box values 37.975um 76.340um 38.255um 76.620um
paint via2
box values 49.175um 121.240um 49.455um 121.520um
paint via2
box values 49.175um 149.900um 49.455um 150.180um
paint via2
box values 50.775um 120.780um 51.055um 121.060um
paint via2
box values 50.775um 150.360um 51.055um 150.640um
paint via2
box values 1.000um 1.000um 59.230um 1.290um
paint mvpsd
box values 1.000um 152.710um 59.230um 153.000um
paint mvpsd
box values 1.000um 1.000um 1.290um 153.000um
paint mvpsd
box values 58.940um 1.000um 59.230um 153.000um
paint mvpsd
box values 1.060um 1.060um 59.170um 1.230um
paint li
box values 1.060um 152.770um 59.170um 152.940um
paint li
box values 1.060um 1.060um 1.230um 152.940um
paint li
box values 59.000um 1.060um 59.170um 152.940um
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
box values 1.000um 152.710um 59.230um 153.000um
paint m1
box values 1.000um 1.000um 1.290um 153.000um
paint m1
box values 58.940um 1.000um 59.230um 153.000um
paint m1
box values 12.330um 0.995um 13.275um 1.295um
paint m2
box values 47.530um 0.995um 48.475um 1.295um
paint m2
box values 1.600um 1.060um 58.630um 1.230um
paint mvpsc
box values 1.600um 152.770um 58.630um 152.940um
paint mvpsc
box values 1.060um 1.600um 1.230um 152.400um
paint mvpsc
box values 59.000um 1.600um 59.170um 152.400um
paint mvpsc
box values 1.060um 1.060um 1.230um 1.230um
paint mcon
box values 59.000um 1.060um 59.170um 1.230um
paint mcon
box values 1.600um 1.060um 58.630um 1.230um
paint mcon
box values 1.600um 152.770um 58.630um 152.940um
paint mcon
box values 1.060um 1.600um 1.230um 152.400um
paint mcon
box values 59.000um 1.600um 59.170um 152.400um
paint mcon
box values 12.375um 1.005um 12.655um 1.285um
paint via2
box values 12.985um 1.015um 13.245um 1.275um
paint via1
box values 47.575um 1.005um 47.855um 1.285um
paint via2
box values 48.185um 1.015um 48.445um 1.275um
paint via1

box values 12.315um 0.000um 12.715um 0.600um
label vss c metal3
port make 2
box values 13.115um 0.000um 13.515um 0.600um
label vdda c metal3
port make 1
box values 13.915um 0.000um 14.315um 0.600um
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
box values 26.715um 153.400um 27.115um 154.000um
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
