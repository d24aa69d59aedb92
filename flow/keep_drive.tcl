# the cells that drive the output ports keep their kind and size: the analog benches load
# them as rtl/dryad_ctrl_drive.v sizes them
foreach bterm [[ord::get_db_block] getBTerms] {
  if { [$bterm getIoType] != "OUTPUT" } {
    continue
  }
  foreach iterm [[$bterm getNet] getITerms] {
    if { [$iterm isOutputSignal] } {
      set inst [$iterm getInst]
      set_dont_touch [get_cells [$inst getName]]
      puts "keep_drive: [$inst getName] ([[$inst getMaster] getName]) drives [$bterm getName]"
    }
  }
}
