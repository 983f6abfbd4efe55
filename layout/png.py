import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
view.zoom_fit()

# height follows the layout's aspect, so the picture carries no empty bands
box = view.cellview(0).layout().top_cell().dbbox()
width = 1000
height = max(200, min(1000, int(width * box.height() / box.width()) + 20))
view.save_image_with_options(png, width, height, 1, 1, 0, pya.DBox(), False)
