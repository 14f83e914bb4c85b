brv sequencer cosim, control driver, row decoder and wordline drivers
.param vdd=1.2

VDD VDD 0 {vdd}
VSS VSS 0 0

* bench inputs, through kit buffers
VCLK CLK_S VSS pulse(0 {vdd} 1.225n 50p 50p 1.2n 2.5n)
VRST RST_S VSS pwl(0 0 4.975n 0 5.025n {vdd})
VCEN CEN_S VSS pwl(0n {vdd} 9.65n {vdd} 9.7n 0 149.65n 0 149.7n {vdd} 159.65n {vdd} 159.7n 0 179.65n 0 179.7n {vdd})
VWE WE_S VSS pwl(0n 0 19.65n 0 19.7n {vdd} 29.65n {vdd} 29.7n 0 89.65n 0 89.7n {vdd} 149.65n {vdd} 149.7n 0)
VA0 A0_S VSS pwl(0n 0 9.65n 0 9.7n {vdd} 19.65n {vdd} 19.7n 0 39.65n 0 39.7n {vdd} 49.65n {vdd} 49.7n 0 59.65n 0 59.7n {vdd} 69.65n {vdd} 69.7n 0 79.65n 0 79.7n {vdd} 89.65n {vdd} 89.7n 0 99.65n 0 99.7n {vdd} 109.65n {vdd} 109.7n 0 119.65n 0 119.7n {vdd} 129.65n {vdd} 129.7n 0 139.65n 0 139.7n {vdd} 159.65n {vdd} 159.7n 0 169.65n 0 169.7n {vdd})
VA1 A1_S VSS pwl(0n 0 9.65n 0 9.7n {vdd} 19.65n {vdd} 19.7n 0 39.65n 0 39.7n {vdd} 49.65n {vdd} 49.7n 0 69.65n 0 69.7n {vdd} 79.65n {vdd} 79.7n 0 99.65n 0 99.7n {vdd} 109.65n {vdd} 109.7n 0 129.65n 0 129.7n {vdd} 139.65n {vdd} 139.7n 0 159.65n 0 159.7n {vdd} 169.65n {vdd} 169.7n 0)
VA2 A2_S VSS pwl(0n 0 9.65n 0 9.7n {vdd} 19.65n {vdd} 19.7n 0 39.65n 0 39.7n {vdd} 49.65n {vdd} 49.7n 0 59.65n 0 59.7n {vdd} 69.65n {vdd} 69.7n 0 79.65n 0 79.7n {vdd} 89.65n {vdd} 89.7n 0 99.65n 0 99.7n {vdd} 109.65n {vdd} 109.7n 0 119.65n 0 119.7n {vdd} 129.65n {vdd} 129.7n 0 139.65n 0 139.7n {vdd} 159.65n {vdd} 159.7n 0 169.65n 0 169.7n {vdd})
VA3 A3_S VSS pwl(0n 0 9.65n 0 9.7n {vdd} 19.65n {vdd} 19.7n 0 39.65n 0 39.7n {vdd} 49.65n {vdd} 49.7n 0 69.65n 0 69.7n {vdd} 79.65n {vdd} 79.7n 0 99.65n 0 99.7n {vdd} 109.65n {vdd} 109.7n 0 129.65n 0 129.7n {vdd} 139.65n {vdd} 139.7n 0 159.65n 0 159.7n {vdd} 169.65n {vdd} 169.7n 0)
VDEVEN DEVEN_S VSS pwl(0n 0 9.65n 0 9.7n {vdd} 19.65n {vdd} 19.7n 0 89.65n 0 89.7n {vdd} 99.65n {vdd} 99.7n 0 109.65n 0 109.7n {vdd} 119.65n {vdd} 119.7n 0 129.65n 0 129.7n {vdd} 139.65n {vdd} 139.7n 0)
VDODD DODD_S VSS pwl(0n 0 19.65n 0 19.7n {vdd} 89.65n {vdd} 89.7n 0 99.65n 0 99.7n {vdd} 109.65n {vdd} 109.7n 0 119.65n 0 119.7n {vdd} 129.65n {vdd} 129.7n 0 139.65n 0 139.7n {vdd})
VMARGIN MARGIN_S VSS pwl(0n 0 149.65n 0 149.7n {vdd})
XBCLK CLK CLK_S VDD VSS sg13g2_buf_2
XBRST RST_N RST_S VDD VSS sg13g2_buf_2
XBCEN CEN CEN_S VDD VSS sg13g2_buf_2
XBWE WE WE_S VDD VSS sg13g2_buf_2
XBA0 ADDR0 A0_S VDD VSS sg13g2_buf_2
XBA1 ADDR1 A1_S VDD VSS sg13g2_buf_2
XBA2 ADDR2 A2_S VDD VSS sg13g2_buf_2
XBA3 ADDR3 A3_S VDD VSS sg13g2_buf_2
XBDE DEVEN DEVEN_S VDD VSS sg13g2_buf_2
XBDO DODD DODD_S VDD VSS sg13g2_buf_2
XBMG MARGIN MARGIN_S VDD VSS sg13g2_buf_2

* sequencer pin loads
XCI1 CLK VSS cparasitic c=5f
XCI2 RST_N VSS cparasitic c=2f
XCI3 CEN VSS cparasitic c=2f
XCI4 WE VSS cparasitic c=2f
XCI5 ADDR0 VSS cparasitic c=2f
XCI6 ADDR1 VSS cparasitic c=2f
XCI7 ADDR2 VSS cparasitic c=2f
XCI8 ADDR3 VSS cparasitic c=2f
XCI9 DEVEN VSS cparasitic c=16f
XCI10 DODD VSS cparasitic c=16f
XCI11 MARGIN VSS cparasitic c=2f

* sequencer
AIN [CLK RST_N CEN WE ADDR0 ADDR1 ADDR2 ADDR3 DEVEN DODD MARGIN]
+ [d_clk d_rst_n d_cen d_we d_a0 d_a1 d_a2 d_a3 d_deven d_dodd d_margin] bridge_in
.model bridge_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
ASEQ [d_margin d_dodd d_deven d_dodd d_deven d_dodd d_deven d_dodd d_deven d_dodd d_deven d_dodd d_deven d_dodd d_deven d_dodd d_deven d_a3 d_a2 d_a1 d_a0 d_we d_cen d_rst_n d_clk]
+ [q_d15 q_d14 q_d13 q_d12 q_d11 q_d10 q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0 q_a3 q_a2 q_a1 q_a0 q_wden q_sae q_iso q_wlen q_pre_n] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/brv_sequencer_cosim.so" delay=15p
AOUT [q_pre_n q_wlen q_iso q_sae q_wden q_a0 q_a1 q_a2 q_a3 q_d0 q_d1 q_d2 q_d3 q_d4 q_d5 q_d6 q_d7 q_d8 q_d9 q_d10 q_d11 q_d12 q_d13 q_d14 q_d15]
+ [S_PRE_N S_WLEN S_ISO S_SAE S_WDEN S_A0 S_A1 S_A2 S_A3 S_D0 S_D1 S_D2 S_D3 S_D4 S_D5 S_D6 S_D7 S_D8 S_D9 S_D10 S_D11 S_D12 S_D13 S_D14 S_D15] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)

* control driver
XCTRL S_PRE_N S_WLEN S_ISO S_SAE S_WDEN S_A0 S_A1 S_A2 S_A3
+ S_D0 S_D1 S_D2 S_D3 S_D4 S_D5 S_D6 S_D7 S_D8 S_D9 S_D10 S_D11 S_D12 S_D13 S_D14 S_D15
+ PRE_N ISO ISO_B SAE WDEN A0 A1 A2 A3 WLEN
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VDD VSS brv_ctrl_driver

* column loads of the control lines, 16 columns each
XLPRE VDD PRE_N VDD VDD sg13_lv_pmos w=19.2u l=0.13u ng=48
XCPRE PRE_N VSS cparasitic c=20f
XLISO VDD ISO VDD VDD sg13_lv_pmos w=25.6u l=0.13u ng=32
XCISO ISO VSS cparasitic c=20f
XLISOB VDD ISO_B VDD VSS sg13_lv_nmos w=9.6u l=0.13u ng=32
XCISOB ISO_B VSS cparasitic c=20f
XLSAE VSS SAE VSS VSS sg13_lv_nmos w=96u l=0.13u ng=16
XCSAE SAE VSS cparasitic c=20f
XLWDEN VSS WDEN VSS VSS sg13_lv_nmos w=48u l=0.13u ng=16
XCWDEN WDEN VSS cparasitic c=20f
XLD0 VSS D0 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XCD0 D0 VSS cparasitic c=2f
XLD1 VSS D1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XCD1 D1 VSS cparasitic c=2f
XLD2 VSS D2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XCD2 D2 VSS cparasitic c=2f
XLD3 VSS D3 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XCD3 D3 VSS cparasitic c=2f
XLD4 VSS D4 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XCD4 D4 VSS cparasitic c=2f
XLD5 VSS D5 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XCD5 D5 VSS cparasitic c=2f
XLD6 VSS D6 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XCD6 D6 VSS cparasitic c=2f
XLD7 VSS D7 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XCD7 D7 VSS cparasitic c=2f
XLD8 VSS D8 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XCD8 D8 VSS cparasitic c=2f
XLD9 VSS D9 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XCD9 D9 VSS cparasitic c=2f
XLD10 VSS D10 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XCD10 D10 VSS cparasitic c=2f
XLD11 VSS D11 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XCD11 D11 VSS cparasitic c=2f
XLD12 VSS D12 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XCD12 D12 VSS cparasitic c=2f
XLD13 VSS D13 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XCD13 D13 VSS cparasitic c=2f
XLD14 VSS D14 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XCD14 D14 VSS cparasitic c=2f
XLD15 VSS D15 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2
XCD15 D15 VSS cparasitic c=2f

* row decoder, wlen wire along the decoder
XDEC A0 A1 A2 A3 WLEN SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11
+ SEL12 SEL13 SEL14 SEL15 VDD VSS brv_row_decoder
XCWLEN WLEN VSS cparasitic c=8f

* wordline drivers and wordlines: 16 cells of pass gates (pg_a hv 0.80/0.45, pg_b lv
* 0.30/0.13 as 16 fingers each) and the wire
XW0 SEL0 WLEN WL0 VDD VSS brv_wl_driver
XCW0 WL0 VSS cparasitic c=20f
XPA0 VSS WL0 VSS VSS sg13_hv_nmos w=12.8u l=0.45u ng=16
XPB0 VSS WL0 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XW1 SEL1 WLEN WL1 VDD VSS brv_wl_driver
XCW1 WL1 VSS cparasitic c=20f
XPA1 VSS WL1 VSS VSS sg13_hv_nmos w=12.8u l=0.45u ng=16
XPB1 VSS WL1 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XW2 SEL2 WLEN WL2 VDD VSS brv_wl_driver
XCW2 WL2 VSS cparasitic c=20f
XPA2 VSS WL2 VSS VSS sg13_hv_nmos w=12.8u l=0.45u ng=16
XPB2 VSS WL2 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XW3 SEL3 WLEN WL3 VDD VSS brv_wl_driver
XCW3 WL3 VSS cparasitic c=20f
XPA3 VSS WL3 VSS VSS sg13_hv_nmos w=12.8u l=0.45u ng=16
XPB3 VSS WL3 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XW4 SEL4 WLEN WL4 VDD VSS brv_wl_driver
XCW4 WL4 VSS cparasitic c=20f
XPA4 VSS WL4 VSS VSS sg13_hv_nmos w=12.8u l=0.45u ng=16
XPB4 VSS WL4 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XW5 SEL5 WLEN WL5 VDD VSS brv_wl_driver
XCW5 WL5 VSS cparasitic c=20f
XPA5 VSS WL5 VSS VSS sg13_hv_nmos w=12.8u l=0.45u ng=16
XPB5 VSS WL5 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XW6 SEL6 WLEN WL6 VDD VSS brv_wl_driver
XCW6 WL6 VSS cparasitic c=20f
XPA6 VSS WL6 VSS VSS sg13_hv_nmos w=12.8u l=0.45u ng=16
XPB6 VSS WL6 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XW7 SEL7 WLEN WL7 VDD VSS brv_wl_driver
XCW7 WL7 VSS cparasitic c=20f
XPA7 VSS WL7 VSS VSS sg13_hv_nmos w=12.8u l=0.45u ng=16
XPB7 VSS WL7 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XW8 SEL8 WLEN WL8 VDD VSS brv_wl_driver
XCW8 WL8 VSS cparasitic c=20f
XPA8 VSS WL8 VSS VSS sg13_hv_nmos w=12.8u l=0.45u ng=16
XPB8 VSS WL8 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XW9 SEL9 WLEN WL9 VDD VSS brv_wl_driver
XCW9 WL9 VSS cparasitic c=20f
XPA9 VSS WL9 VSS VSS sg13_hv_nmos w=12.8u l=0.45u ng=16
XPB9 VSS WL9 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XW10 SEL10 WLEN WL10 VDD VSS brv_wl_driver
XCW10 WL10 VSS cparasitic c=20f
XPA10 VSS WL10 VSS VSS sg13_hv_nmos w=12.8u l=0.45u ng=16
XPB10 VSS WL10 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XW11 SEL11 WLEN WL11 VDD VSS brv_wl_driver
XCW11 WL11 VSS cparasitic c=20f
XPA11 VSS WL11 VSS VSS sg13_hv_nmos w=12.8u l=0.45u ng=16
XPB11 VSS WL11 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XW12 SEL12 WLEN WL12 VDD VSS brv_wl_driver
XCW12 WL12 VSS cparasitic c=20f
XPA12 VSS WL12 VSS VSS sg13_hv_nmos w=12.8u l=0.45u ng=16
XPB12 VSS WL12 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XW13 SEL13 WLEN WL13 VDD VSS brv_wl_driver
XCW13 WL13 VSS cparasitic c=20f
XPA13 VSS WL13 VSS VSS sg13_hv_nmos w=12.8u l=0.45u ng=16
XPB13 VSS WL13 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XW14 SEL14 WLEN WL14 VDD VSS brv_wl_driver
XCW14 WL14 VSS cparasitic c=20f
XPA14 VSS WL14 VSS VSS sg13_hv_nmos w=12.8u l=0.45u ng=16
XPB14 VSS WL14 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16
XW15 SEL15 WLEN WL15 VDD VSS brv_wl_driver
XCW15 WL15 VSS cparasitic c=20f
XPA15 VSS WL15 VSS VSS sg13_hv_nmos w=12.8u l=0.45u ng=16
XPB15 VSS WL15 VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=16

.options method=gear reltol=1e-4
.tran 20p 182n

.control
save VDD CLK SAE ISO ISO_B PRE_N WDEN WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
run
rusage cputime

* access slots open at 11.25 ns + 10 ns * slot. kind is 0 for a read, 1 for a write,
* 2 for a read in the margin mode and 3 for an idle slot.
compose rows values 15 0 0 15 0 5 10 5 0 15 0 5 10 5 99 10 5
compose kind values 0 1 0 0 0 0 0 0 1 1 1 1 1 1 3 2 2
let half = v(VDD)[0]/2
let slots = length(rows)

* read timing, worst of the default-mode reads and of the margin-mode reads
let clk_wl = 0
let wl_before_sae = 1
let clk_sae = 0
let clkf_sae = 0
let iso_after_sae = 1
let isob_after_sae = 1
let wl_low = 2
let wl_after_sae = -1
let wl_after_sae_margin = -1
let wl_write = 1
let clk_sae_margin = 0
let clkr_sae_margin = 0
let iso_after_sae_margin = 1
let i = 0
while i < slots
  let tslot = 11.25e-9 + 10e-9 * i - 0.3e-9
  if kind[i] = 0 | kind[i] = 2
    let r = rows[i]
    meas tran t_clk when v(CLK)=$&half rise=1 td=$&tslot
    meas tran t_clkf when v(CLK)=$&half fall=1 td=$&tslot
    meas tran t_wl when v(WL$&r)=$&half rise=1 td=$&tslot
    meas tran t_wl85 when v(WL$&r)=0.85 rise=1 td=$&tslot
    meas tran t_sae when v(SAE)=$&half rise=1 td=$&tslot
    meas tran t_iso when v(ISO)=$&half rise=1 td=$&tslot
    meas tran t_isob when v(ISO_B)=$&half fall=1 td=$&tslot
    meas tran t_wlf when v(WL$&r)=$&half fall=1 td=$&tslot
    let tend = tslot + 4e-9
    meas tran wl_top max v(WL$&r) from=$&tslot to=$&tend
    if kind[i] = 0
      let clk_wl = max(clk_wl, t_wl - t_clk)
      let wl_before_sae = min(wl_before_sae, t_sae - t_wl85)
      let clk_sae = max(clk_sae, t_sae - t_clk)
      let clkf_sae = max(clkf_sae, t_sae - t_clkf)
      let iso_after_sae = min(iso_after_sae, t_iso - t_sae)
      let isob_after_sae = min(isob_after_sae, t_isob - t_sae)
      let wl_low = min(wl_low, wl_top)
      let wl_after_sae = max(wl_after_sae, t_wlf - t_sae)
    else
      let clk_sae_margin = max(clk_sae_margin, t_sae - t_clk)
      let clkr_sae_margin = max(clkr_sae_margin, t_sae - t_clk - 2.5e-9)
      let iso_after_sae_margin = min(iso_after_sae_margin, t_iso - t_sae)
      let wl_after_sae_margin = max(wl_after_sae_margin, t_wlf - t_sae)
    end
  end
  if kind[i] = 1
    let r = rows[i]
    meas tran t_clk when v(CLK)=$&half rise=1 td=$&tslot
    meas tran t_wlf when v(WL$&r)=$&half fall=1 td=$&tslot
    let wl_write = min(wl_write, t_wlf - t_clk)
  end
  let i = i + 1
end

* peak of each wordline outside the slots that select it
let wl_peak = -1
let k = 0
while k < 16
  let mask = time * 0
  let i = 0
  while i < slots
    if rows[i] = k
      let t0 = 11.25e-9 + 10e-9 * i
      let mask = mask + (time ge t0) * (time lt t0 + 10e-9)
    end
    let i = i + 1
  end
  let during = (time gt 6e-9) * (1 - mask)
  let wl_peak = max(wl_peak, vecmax(v(WL$&k) * during))
  let k = k + 1
end

let clk_wl_ns = clk_wl * 1e9
let wl_before_sae_ns = wl_before_sae * 1e9
let clk_sae_ns = clk_sae * 1e9
let clkf_sae_ns = clkf_sae * 1e9
let iso_after_sae_ps = iso_after_sae * 1e12
let isob_after_sae_ps = isob_after_sae * 1e12
let wl_high_min_mv = wl_low * 1e3
let clk_sae_margin_ns = clk_sae_margin * 1e9
let clkr_sae_margin_ns = clkr_sae_margin * 1e9
let iso_after_sae_margin_ps = iso_after_sae_margin * 1e12
let wl_peak_max_mv = wl_peak * 1e3
let wl_after_sae_ns = wl_after_sae * 1e9
let wl_after_sae_margin_ns = wl_after_sae_margin * 1e9
let wl_write_ns = wl_write * 1e9
echo "clk_wl_ns = $&clk_wl_ns"
echo "wl_before_sae_ns = $&wl_before_sae_ns"
echo "clk_sae_ns = $&clk_sae_ns"
echo "clkf_sae_ns = $&clkf_sae_ns"
echo "iso_after_sae_ps = $&iso_after_sae_ps"
echo "isob_after_sae_ps = $&isob_after_sae_ps"
echo "wl_high_min_mv = $&wl_high_min_mv"
echo "clk_sae_margin_ns = $&clk_sae_margin_ns"
echo "clkr_sae_margin_ns = $&clkr_sae_margin_ns"
echo "iso_after_sae_margin_ps = $&iso_after_sae_margin_ps"
echo "wl_peak_max_mv = $&wl_peak_max_mv"
echo "wl_after_sae_ns = $&wl_after_sae_ns"
echo "wl_after_sae_margin_ns = $&wl_after_sae_margin_ns"
echo "wl_write_ns = $&wl_write_ns"
.endc
.end
