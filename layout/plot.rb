# ============================================================================
# plot.rb                 picture of a drawn block, KLayout in batch
# ============================================================================

view = RBA::LayoutView.new
view.load_layout($gds, true)
view.load_layer_props($lyp)
view.max_hier
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# image height from the block's own aspect ratio
box = view.active_cellview.layout.top_cell.dbbox
width = $width.to_i
height = [(width * box.height / box.width).round, 80].max
view.zoom_box(box.enlarged(box.width * 0.01, box.height * 0.01))
view.save_image($png, width, height)
