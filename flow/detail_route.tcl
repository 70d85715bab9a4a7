# wrong-way jogs on Metal2 made most of the shorts and spacing violations of the first iteration
detailed_route_set_unidirectional_layer Metal2
