# Views of the channel cell
