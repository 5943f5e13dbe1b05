# test case: no row met yet
{}
