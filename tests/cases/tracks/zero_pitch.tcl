make_tracks Metal2 -x_offset 0.0 -x_pitch 0 -y_offset 0.0 -y_pitch 0.42
